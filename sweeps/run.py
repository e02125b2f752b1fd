import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "sweeps/halver_sweeps.toml"
OUT = os.path.join(ROOT, "build", "sweeps")

CROSSED = ["ss_hot", "ff_hot_low", "ff_cold", "ss_low_rc", "ff_high_rc", "sf", "fs"]
# the shortest bench of each block, and the figures that the table shows
CROSSED_FIGURES = {
    "startup": ["iref_ramp_ua", "iref_wake_ua", "t98_iref_ns"],
    "mismatch": ["chain_ok", "settle_ns", "swing_mvpp", "stress_max_v"],
    "core": ["free_ghz", "swing_mvpp"],
    "injection": ["gain_ratio_min"],
    "powerdown": ["idd_ua"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def simulate(bench, corner, schematic=False):
    """One signoff sim of one bench at one corner; its log is kept under build/sweeps."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    name = "halver_sweeps"
    folder = os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench, corner)
    logs = [os.path.join(folder, log) for log in ("command.log", "run.log") if os.path.isfile(os.path.join(folder, log))]
    os.makedirs(OUT, exist_ok=True)
    label = f"{bench}.{corner}" + (".schematic" if schematic else "")
    with open(os.path.join(OUT, f"{label}.signoff.log"), "w") as handle:
        handle.write(result.stdout)
    if not logs:
        raise SystemExit(f"{label}: signoff sim left no log in {folder}\n{result.stdout[-2000:]}")
    kept = os.path.join(OUT, f"{label}.log")
    shutil.copyfile(logs[0], kept)
    with open(kept) as handle:
        return {name: float(value) for name, value in FIGURE.findall(handle.read())}


def tuning(corner):
    rows = []
    for schematic in (True, False):
        rows.append(simulate("tuning", corner, schematic))
    print("| code | schematic (GHz) | extracted (GHz) |\n| --- | --- | --- |")
    missing = 0
    for code in range(16):
        values = [row.get(f"free_ghz_code{code}") for row in rows]
        missing += values.count(None)
        print(f"| {code} | " + " | ".join("missing" if value is None else f"{value:.3f}" for value in values) + " |")
    return 1 if missing else 0


def crossed():
    table = {}
    for corner in CROSSED:
        for bench in CROSSED_FIGURES:
            table[bench, corner] = simulate(bench, corner)
    columns = [(bench, figure) for bench, figures in CROSSED_FIGURES.items() for figure in figures]
    print("| corner | " + " | ".join(f"{bench}.{figure}" for bench, figure in columns) + " |")
    print("| --- " * (len(columns) + 1) + "|")
    missing = 0
    for corner in CROSSED:
        cells = []
        for bench, figure in columns:
            value = table[bench, corner].get(figure)
            missing += value is None
            cells.append("missing" if value is None else f"{value:.4g}")
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="what", required=True)
    sweep = sub.add_parser("tuning", help="free-running frequency of every code, schematic and extracted")
    sweep.add_argument("corner")
    sub.add_parser("crossed", help="each block's shortest bench at the crossed corners")
    arguments = parser.parse_args()
    if arguments.what == "tuning":
        return tuning(arguments.corner)
    return crossed()


if __name__ == "__main__":
    sys.exit(main())
