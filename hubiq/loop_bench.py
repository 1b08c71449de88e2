"""Loop bench: phase margin of each local loop of both CDBAs, in the whole filter at the nominal code.

The loops are broken in a copy of the CDBA netlist, at the gate of each shunt device, with a
0 V and a 0 A probe (Tian's method). The product netlist carries no probes.
"""

from pathlib import Path

from hubiq import deck, measure, wrdata

# shunt devices whose gate closes each local loop: gate net and channel nets. Extraction
# renames devices and splits fingers, so they are found by their nets, not their names.
BREAKS = {"p": ("xp", {"sp", "vss"}), "n": ("xn", {"sn", "vss"}), "w": ("g", {"w", "vss"})}
CDBAS = ("xcdba1", "xcdba2")


def probed(netlist):
    """The netlist with a Tian probe pair inserted at each break of hubiq_cdba."""
    out = []
    inside = False
    found = set()
    for line in netlist.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            inside = words[1].lower() == "hubiq_cdba"
        elif key == ".ends":
            if inside:
                for loop, (net, _) in BREAKS.items():
                    out.append(f"vbrk_{loop} {net}_brk {net} 0")
                    out.append(f"ibrk_{loop} vss {net} 0")
            inside = False
        elif inside and key.startswith("x") and len(words) >= 6 and words[5] == "sg13_lv_nmos":
            # pins: drain gate source bulk
            drain, gate, source = (w.lower() for w in words[1:4])
            for loop, (net, channel) in BREAKS.items():
                if gate == net and {drain, source} == channel:
                    words[2] = f"{net}_brk"
                    line = " ".join(words)
                    found.add(loop)
        out.append(line)
    missing = set(BREAKS) - found
    if missing:
        raise deck.SimError(f"hubiq_cdba: no break device for loop {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def control():
    steps = ["vin vin_src 0 dc 0.70", ".control",
             "set num_threads=1"]
    for cdba in CDBAS:
        for loop, (net, _) in BREAKS.items():
            v = f"v.xdut.{cdba}.vbrk_{loop}"
            i = f"i.xdut.{cdba}.ibrk_{loop}"
            node = f"xdut.{cdba}.{net}"
            steps += [f"alter {v} ac = 1", "ac dec 40 10k 5g",
                      f"wrdata tv_{cdba}_{loop}.txt v({node}) v({node}_brk)",
                      f"alter {v} ac = 0", f"alter {i} ac = 1", "ac dec 40 10k 5g",
                      f"wrdata ti_{cdba}_{loop}.txt i({v})", f"alter {i} ac = 0"]
    steps.append(".endc")
    return "\n".join(steps)


def main():
    cells = Path(deck.env("SIGNOFF_NETLIST")).read_text()
    text = deck.build("CDBA local loop gains", control(), 11, netlist=probed(cells))
    outputs = [f"{kind}_{c}_{loop}.txt" for c in CDBAS for loop in BREAKS for kind in ("tv", "ti")]
    folder = deck.run("loop", text, outputs)
    margins = {}
    for cdba in CDBAS:
        for loop in BREAKS:
            f, (driver, load) = wrdata.read(folder / f"tv_{cdba}_{loop}.txt", 2, is_complex=True)
            f2, (probe,) = wrdata.read(folder / f"ti_{cdba}_{loop}.txt", 1, is_complex=True)
            if len(f) != len(f2):
                raise deck.SimError("the two injections have different sweeps")
            tv = -driver / load
            ti = -(1 + probe) / probe
            pm, fc = measure.phase_margin(f, measure.tian_loop_gain(tv, ti))
            margins[f"{cdba}_{loop}"] = pm
            print(f"pm_{cdba}_{loop}_deg = {pm:.4g}")
            print(f"ugf_{cdba}_{loop}_hz = {fc:.4g}")
    # the worst margin is the smallest
    name, worst = measure.worst({k: -v for k, v in margins.items()})
    print(f"pm_deg = {-worst:.4g}")
    print(f"# smallest margin in loop {name}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, deck.SimError) as e:
        raise SystemExit(f"loop: {e}")
