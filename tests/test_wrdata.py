import numpy as np
import pytest

from hubiq import wrdata
from hubiq.measure import MeasureError


def test_real_and_complex(tmp_path):
    p = tmp_path / "tr.txt"
    p.write_text("0 1 0 2\n1 3 1 4\n2 5 2 6\n")
    t, (a, b) = wrdata.read(p, 2)
    assert list(t) == [0, 1, 2] and list(a) == [1, 3, 5] and list(b) == [2, 4, 6]
    p = tmp_path / "ac.txt"
    p.write_text("1 1 -1\n2 0 1\n3 2 2\n")
    f, (h,) = wrdata.read(p, 1, is_complex=True)
    assert np.allclose(h, [1 - 1j, 1j, 2 + 2j])


@pytest.mark.parametrize("text", ["", "0 1\n1 2\n", "0 1 0 2\n1 x 1 4\n2 5 2 6\n", "0 1 0\n1 3 1\n2 5 2\n",
                                  "0 1 0 2\n1 3 9 4\n2 5 2 6\n"])
def test_garbled_fails(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        wrdata.read(p, 2)


def test_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "none.txt", 1)
