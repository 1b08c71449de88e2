"""Datasheet plots from the bench results that a sign-off run leaves in its folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hubiq import measure, wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGSIZE = (6, 3.6)
DPI = 90


class PlotError(RuntimeError):
    """A result that a plot needs is missing or unreadable."""


def need(path):
    if not path.is_file():
        raise PlotError(f"no {path}: run the sign-off first")
    return path


def finish(fig, out, title, source):
    fig.suptitle(f"{title}\n{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"wrote {out}")


def lowpass_codes(run, out, source):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    cmap = plt.get_cmap("viridis")
    for code in range(32):
        f, (h,) = wrdata.read(need(run / "spec" / "codes" / "tt" / f"codes_ac_{code}.txt"), 1, is_complex=True)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), color=cmap(code / 31), lw=0.7)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=ax, label="trim code")
    ax.axvline(1e6, color="grey", lw=0.8, ls="--")
    ax.set_ylim(-50, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.grid(True, which="both", lw=0.3)
    finish(fig, out, "Low-pass response at every trim code, tt", source)


POINT = re.compile(r"^(?P<corner>tt|ss_cold|ff_hot)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")


def trimmed_points(run):
    """Trimmed f0 of each trim point (corner, temperature, supply), from the trim bench's logs."""
    points = []
    for folder in sorted((run / "spec" / "trim").glob("*")):
        m = POINT.match(folder.name)
        if not m:
            continue
        text = need(folder / "command.log").read_text(errors="replace")
        found = re.search(r"(?m)^f0_trimmed_hz = (\S+)$", text)
        if not found:
            raise PlotError(f"{folder / 'command.log'}: no f0_trimmed_hz line")
        points.append((m["corner"], float(m["temp"]), float(m["vdd"]), float(found[1])))
    if not points:
        raise PlotError(f"no trim points under {run / 'spec' / 'trim'}")
    return points


def trimmed_f0(run, out, source):
    points = trimmed_points(run)
    fig, ax = plt.subplots(figsize=FIGSIZE)
    markers = {}
    for corner, temp, vdd, f0 in points:
        marker = markers.setdefault(vdd, "osv^D"[len(markers) % 5])
        ax.plot(temp, 100 * (f0 / 1e6 - 1), marker, color=COLOURS[corner], ms=5, mfc="none")
    for corner in CORNERS:
        ax.plot([], [], "s", color=COLOURS[corner], label=corner)
    for vdd, marker in sorted(markers.items()):
        ax.plot([], [], marker, color="black", mfc="none", label=f"{vdd:.2f} V")
    for limit in (-5, 5):
        ax.axhline(limit, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed f0 error (%)")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(True, lw=0.3)
    finish(fig, out, "Low-pass f0 after the tester procedure at 27 C, 1.20 V", source)


def test_start(run, out, source, t_enable=5e-6):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for k, corner in enumerate(CORNERS):
        t, (v,) = wrdata.read(need(run / "spec" / "osc" / corner / "osc_tran.txt"), 1)
        keep = t <= t_enable + 40e-6
        ax.plot(1e6 * (t[keep] - t_enable), v[keep] + 0.4 * (1 - k), color=COLOURS[corner], lw=0.6,
                label=f"{corner} (offset {0.4 * (1 - k):+.1f} V)")
    ax.axvline(0, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("time from test-mode entry (us)")
    ax.set_ylabel("vout (V)")
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, lw=0.3)
    finish(fig, out, "Test-mode start at code 11", source)


def noise_spectrum(run, out, source):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner in CORNERS:
        f, (vn,) = wrdata.read(need(run / "spec" / "noise" / corner / "noise_spectrum.txt"), 1)
        ax.loglog(f, 1e9 * np.abs(vn), color=COLOURS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/sqrt(Hz))")
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    finish(fig, out, "Output noise density, low-pass, code 11 (.noise)", source)


def mode_change(run, out, source):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for k, corner in enumerate(CORNERS):
        t, (v, _, _) = wrdata.read(need(run / "spec" / "mode" / corner / "mode_lp" / "mode_lp.txt"), 3)
        ax.plot(1e6 * t, v + 0.4 * (1 - k), color=COLOURS[corner], lw=0.6,
                label=f"{corner} (offset {0.4 * (1 - k):+.1f} V)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("vout (V)")
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(True, lw=0.3)
    finish(fig, out, "Test-mode entry and exit under hubiq_ctrl's gate-level netlist", source)


def supply_rejection(run, out, source):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner in CORNERS:
        f, (h,) = wrdata.read(need(run / "spec" / "psrr" / corner / "psrr_ac.txt"), 1, is_complex=True)
        ax.semilogx(f, 20 * np.log10(np.abs(h)), color=COLOURS[corner], lw=0.8, label=corner)
    ax.axhline(-40, color="grey", lw=0.8, ls="--")
    ax.axvspan(1e4, 1e6, color="grey", alpha=0.08)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("vout / vdd (dB)")
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    finish(fig, out, "Supply rejection, low-pass, code 11", source)


PLOTS = {"lp_codes": lowpass_codes, "trimmed_f0": trimmed_f0, "test_start": test_start,
         "noise": noise_spectrum, "mode": mode_change, "psrr": supply_rejection}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/hubiq")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--source", required=True, help="the run named under each title")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="plots to make (default: all)")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.only or PLOTS:
        try:
            PLOTS[name](args.run, args.out / f"{name}.png", args.source)
        except (PlotError, measure.MeasureError) as e:
            raise SystemExit(f"plot_datasheet: {name}: {e}")


if __name__ == "__main__":
    main()
