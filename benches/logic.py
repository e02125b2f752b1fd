import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from halver import runtime  # noqa: E402

TOOLS = ("verilator", "iverilog", "vvp")

RTL = os.path.join(ROOT, "rtl", "halver_test.sv")
MODEL = os.path.join(ROOT, "model", "halver_model.sv")
BENCH = os.path.join(ROOT, "tests", "logic", "halver_test_tb.sv")
RESET_BENCH = os.path.join(ROOT, "tests", "logic", "halver_test_reset_tb.sv")

# suite of the self-checking bench, and the model parameters it runs on
SUITES = (
    ("typical", os.path.join(ROOT, "tests", "cases", "logic_typical.txt")),
    ("stuck", os.path.join(ROOT, "tests", "cases", "logic_bank_stuck.txt")),
)
SEEDS = ["+verilator+seed+1", "+verilator+rand+reset+2"]


class BenchError(Exception):
    pass


def figure_value(text, name):
    """The count on the one line 'name = N' of a simulation's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"cannot read '{lines[0]}'")
    return int(match.group(1))


def run(command, folder, log):
    """Runs a tool in folder with its output in log; a non-zero exit is a failure."""
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    path = os.path.join(folder, log)
    with open(path, "w") as handle:
        handle.write(" ".join(command) + "\n\n" + result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {path}")
    return result.stdout


def model_bench(folder):
    """Builds the bench around the model in Verilator and returns its failed checks over every suite."""
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--timescale", "1ps/1fs",
         "--top-module", "halver_test_tb", "-Mdir", build, "-o", "halver_test_tb", RTL, MODEL, BENCH],
        folder, "verilator_build.log")
    binary = os.path.join(build, "halver_test_tb")

    failures = 0
    for suite, params in SUITES:
        if not os.path.isfile(params):
            raise BenchError(f"missing parameter file {params}")
        text = run([binary, *SEEDS, f"+halver_params={params}", f"+suite={suite}"], folder, f"{suite}.log")
        for line in text.splitlines():
            if line.startswith("miss:"):
                print(f"{suite}: {line}", file=sys.stderr, flush=True)
        count = figure_value(text, "failures")
        checks = sum(line.startswith(("pass:", "miss:")) for line in text.splitlines())
        print(f"note: suite {suite}, {checks} checks, {count} missed", flush=True)
        failures += count
    return failures


def reset_bench(folder):
    """Runs the reset test in Icarus and returns its count of outputs seen unknown."""
    compiled = os.path.join(folder, "reset.vvp")
    run(["iverilog", "-g2012", "-o", compiled, RESET_BENCH, RTL], folder, "iverilog_build.log")
    text = run(["vvp", "-n", compiled], folder, "reset.log")
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line, file=sys.stderr, flush=True)
    return figure_value(text, "unknown_outputs")


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print("bench failed: missing " + ", ".join(missing), file=sys.stderr, flush=True)
        sys.exit(1)

    # Each part prints its figure only when it has run to the end.
    status = 0
    for name, part in (("failures", model_bench), ("unknown_outputs", reset_bench)):
        try:
            value = part(folder)
        except BenchError as error:
            print(f"bench failed: {name}: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    print(runtime.note_line(0), flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
