#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
sys.path.insert(0, str(ROOT))
from halver import runtime  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SOURCES = ["rtl/halver_test.sv", "flow/config.mk", "flow/constraint.sdc"]
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"

TIMING_TCL = """\
read_liberty {library}
read_db {results}/6_final.odb
read_sdc {run}/constraint.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Nets without loads (unused half-adder sums, clock loads, spare ties) have no parasitics
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set pin [get_pins -quiet $name]
  set net [get_nets -quiet -of_objects $pin]
  if {{$pin eq "" || ($net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0)}} {{
    puts "unannotated load on $name"
    incr loaded
  }}
}}
puts "loaded_unannotated = $loaded"
if {{[regexp {{Found ([0-9]+) partially}} $annotation -> partial]}} {{
  puts "partially_annotated = $partial"
}}

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

LAYOUT_TCL = """\
read_db {results}/6_final.odb
drt::check_drc -output_file {run}/final_drc.rpt
check_antennas -report_file {run}/final_antenna.rpt

set block [ord::get_db_block]
set cells 0
set physical 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[string match "*__fill_*" [$master getName]] || [string match "*__decap_*" [$master getName]]
      || [string match "*__tapvpwrvgnd_*" [$master getName]]}} {{
    incr physical
  }} else {{
    incr cells
  }}
}}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "logic_cells = $cells"
puts "physical_cells = $physical"
puts "die_um2 = [expr {{double([$die dx]) * [$die dy] / $micron / $micron}}]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    print(runtime.note_line(0), flush=True)
    sys.exit(1)


def run(command, folder, log, environment=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        print("".join(text.splitlines(keepends=True)[-30:]), file=sys.stderr)
        fail(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}, see {log}")
    return text


def openroad(script, folder, name):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    return run(["openroad", "-no_init", "-exit", str(path)], folder, folder / f"{name}.log")


def one(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        fail(f"no {what} in the report")
    return float(found[-1])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, run_dir)

    # FLOW
    # Yosys's abc hangs on a long TMPDIR where TERM is unset
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME))
    environment.setdefault("NUM_CORES", "2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={run_dir / 'config.mk'}"],
        run_dir, run_dir / "flow.log", environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, NUM_CORES={environment['NUM_CORES']}", file=sys.stderr)

    results = run_dir / "results/sky130hd/halver_test/base"
    route_log = run_dir / "logs/sky130hd/halver_test/base/5_2_route.log"
    for needed in [results / "6_final.odb", results / "6_final.spef", results / "6_final.gds", route_log]:
        if not needed.is_file():
            fail(f"missing {needed}")

    # TIMING, ONE CORNER A SESSION
    setup, hold = [], []
    for corner, library in CORNERS.items():
        text = openroad(TIMING_TCL.format(library=LIBRARY / library, results=results, run=run_dir),
                        run_dir, f"timing_{corner}")
        if one(r"loaded_unannotated = (\d+)", text, "annotation count") > 0:
            fail(f"{corner}: loaded nets without parasitics")
        if one(r"partially_annotated = (\d+)", text, "partial annotation count") > 0:
            fail(f"{corner}: partially annotated nets")
        warning = re.search(r"Warning: There (?:is|are) .*", text)
        if warning:
            fail(f"{corner}: check_setup says {warning.group(0)}")
        setup.append(one(r"worst slack max " + NUMBER, text, "setup slack"))
        hold.append(one(r"worst slack min " + NUMBER, text, "hold slack"))
        print(f"flow: {corner} setup {setup[-1]:.3f} ns, hold {hold[-1]:.3f} ns", file=sys.stderr)

    # ROUTED LAYOUT
    text = openroad(LAYOUT_TCL.format(results=results, run=run_dir), run_dir, "layout")
    drc_file = run_dir / "final_drc.rpt"
    if not drc_file.is_file():
        fail("check_drc wrote no report")
    drc = drc_file.read_text().count("violation type:")
    routed = one(r"Number of violations = (\d+)", route_log.read_text(), "router violation count")
    antenna = one(r"Found (\d+) net violations", text, "antenna count")
    cells = int(one(r"logic_cells = (\d+)", text, "cell count"))
    physical = int(one(r"physical_cells = (\d+)", text, "physical cell count"))
    die = one(r"die_um2 = " + NUMBER, text, "die area")
    print(f"flow: {cells} cells, {physical} fill, decap and tap cells, die {die:.0f} um2", file=sys.stderr)

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {int(max(drc, routed) + antenna)}")
    print(runtime.note_line(0), flush=True)


if __name__ == "__main__":
    main()
