import pytest

from hubiq import ctrl_tb
from hubiq.ctrl_tb import BenchError

FINISH = "rtl/hubiq_ctrl_tb.sv:312: $finish called at 404550000 (1ps)\n"


def test_failure_count():
    assert ctrl_tb.failures("failures = 0\n" + FINISH) == 0
    text = "FAIL at 1380.0 ns: entry: no gap (s1 s2 s3 s4 1010, trim 01011)\nfailures = 12\n" + FINISH
    assert ctrl_tb.failures(text) == 12


@pytest.mark.parametrize("text", ["", FINISH, "failures = 0\nfailures = 0\n" + FINISH, "failures = x\n" + FINISH,
                                  "failures = -1\n" + FINISH, "failures = 0\n"])
def test_bad_log_fails(text):
    with pytest.raises(BenchError):
        ctrl_tb.failures(text)
