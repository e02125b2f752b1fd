import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402

DECK = os.path.join(bench.ROOT, "benches", "startup.sp")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.M | re.I)


def reference(netlist):
    """Vectors whose sum is the current of the bias's reference diode, XM1 on the schematic."""
    return bench.current_probes(netlist, "bias", "nref", "nref", "vssa", instance="xbias")


def deck(corner):
    """The start-up deck around the bias that signoff gives, with its reference named for the deck."""
    with open(DECK) as handle:
        title, *lines = handle.read().splitlines()
    settings = [f"set bias_reference = ( {' '.join(reference(corner.netlist))} )"]
    if bench.extracted(corner.netlist, "bias"):
        settings.append("set bias_drawn")
    start = lines.index(".control") + 1
    lines[start:start] = settings
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", *lines]) + "\n"


def body(corner):
    bench.run_deck(corner.folder, deck(corner), "startup")
    with open(os.path.join(corner.folder, "startup.log")) as handle:
        text = handle.read()
    found = FIGURE.findall(text)
    if not any(name == "t98_ns_max" for name, _ in found):
        raise bench.BenchError(f"no figures in {corner.folder}/startup.log")
    for name, value in found:
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    bench.main(body)
