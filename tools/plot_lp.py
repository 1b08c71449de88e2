"""Plot the low-pass response that `signoff sim ... lp --corner tt` left in its run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hubiq import measure, wrdata  # noqa: E402


def main(data, out):
    f, (h,) = wrdata.read(data, 1, is_complex=True)
    pair = measure.lowpass_pole_pair(f, h)
    f90 = measure.f90(f, h)
    fig, (ax_mag, ax_ph) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ax_mag.semilogx(f, 20 * np.log10(np.abs(h)))
    for ax in (ax_mag, ax_ph):
        ax.axvline(pair.f0, color="grey", lw=0.8, ls="--")
        ax.axvline(f90, color="grey", lw=0.8, ls=":")
    ax_mag.set_ylabel("gain (dB)")
    ax_mag.set_ylim(-80, 10)
    ax_mag.grid(True, which="both", lw=0.3)
    ax_mag.set_title(f"Hubiq low-pass, code 11, tt, extracted hubiq_cdba\npole pair f0 = {pair.f0 / 1e6:.3f} MHz (dashed), "
                     f"Q = {pair.q:.3f}, delay {1e9 * pair.tau:.1f} ns; -90 deg at {f90 / 1e6:.3f} MHz (dotted)",
                     fontsize=8)
    ax_ph.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    ax_ph.set_ylabel("phase (deg)")
    ax_ph.set_xlabel("frequency (Hz)")
    ax_ph.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lp.py LP_AC_TXT OUT_PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
