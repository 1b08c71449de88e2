"""Bulk bench: the sum of every DTMOS bulk current against supply current, from an operating point."""

from pathlib import Path

from hubiq import deck, measure, netlist


def main():
    text = Path(deck.env("SIGNOFF_NETLIST")).read_text() + deck.top_level()
    devices = netlist.dtmos_devices(text, "hubiq")
    if not devices:
        raise deck.SimError("no DTMOS found below hubiq")

    # nets of the bench's dut instance
    top = "xdut."
    vectors = {"isup": "i(vsup)", "ivcm": "i(vvcm)"}
    # the fixture names its nets after hubiq's ports
    ports = set(netlist.subcircuits(text)["hubiq"][0])

    def node(net):
        return f"v({net})" if net in ports else f"v({top + net})"

    for k, (path, source, gate) in enumerate(devices):
        vectors[f"ib{k}"] = f"{netlist.probe(top + path)}[ibe]"
        vectors[f"vs{k}"] = node(source)
        vectors[f"vg{k}"] = node(gate)
    body = "\n".join([
        "vin vin_src 0 dc 0.70",
        ".control", "set num_threads=1", "op",
        *[f"let {k} = {v}" for k, v in vectors.items()],
        *[f'echo "hubiq_value {k} $&{k}"' for k in vectors],
        ".endc"])
    folder = deck.run("bulk", deck.build("DTMOS bulk currents", body, 11), [])
    values = deck.values(folder / "bulk.log", vectors)
    supply = -(values["isup"] + values["ivcm"])
    currents = {path: values[f"ib{k}"] for k, (path, _, _) in enumerate(devices)}
    vsg = {path: values[f"vs{k}"] - values[f"vg{k}"] for k, (path, _, _) in enumerate(devices)}
    name, vsg_max = measure.worst(vsg)
    print(f"bulk_pct = {measure.bulk_share_pct(currents, supply):.6g}")
    print(f"bulk_ua = {1e6 * sum(abs(i) for i in currents.values()):.6g}")
    print(f"supply_ua = {1e6 * supply:.6g}")
    print(f"vsg_max_v = {vsg_max:.6g}")
    print(f"dtmos_count = {len(devices)}")
    print(f"# largest V_SG at {name}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, deck.SimError, ValueError) as e:
        raise SystemExit(f"bulk: {e}")
