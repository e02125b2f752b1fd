"""Write the output crossings of one parameter run, up to the end of one step, as a test case.

python3 tests/cases/steps_from_run.py RUN_FOLDER F_FIRST_HZ STEP OUTPUT
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from halver import bench, measure, model  # noqa: E402


def main(folder, f_first, step, output):
    steps, _ = model.step_plan(float(f_first))
    step = int(step)
    end = steps[step + 1][0]
    crossings = bench.tank_edges(measure.read_wrdata(os.path.join(folder, "wave.txt")))
    with open(output, "w") as handle:
        handle.write(f"# written by tests/cases/steps_from_run.py from {os.path.relpath(folder)}/wave.txt\n")
        handle.write(f"f_first {float(f_first)!r}\nstep {step}\nend {end!r}\n")
        for time in crossings[crossings <= end]:
            handle.write(f"{float(time)!r}\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
