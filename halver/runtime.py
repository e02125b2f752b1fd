import argparse
import os
import re
import resource
import sys

# Every ngspice run of a command bench leaves RECORD beside its deck, and every command bench
# ends its log with NOTE: its own CPU time and its children's, and its count of ngspice runs.
RECORD = ".cpu"
NOTE = re.compile(r"^note: ([0-9]+\.[0-9]+) CPU seconds with children, ([0-9]+) ngspice runs$", re.M)
RECORD_LINE = re.compile(r"^user ([0-9]+\.[0-9]+) sys ([0-9]+\.[0-9]+)$")
# The decks end in a .control section, after which ngspice prints no resource usage.
UNACCOUNTED = "deck run by signoff; its .control section leaves no CPU time in the ngspice log"


class RecordError(RuntimeError):
    """A record that is missing or cannot be read."""


def write_record(deck, usage):
    """The CPU time of one ngspice run, beside its deck (run.sp gives run.cpu)."""
    with open(os.path.splitext(deck)[0] + RECORD, "w") as handle:
        handle.write(f"user {usage.ru_utime:.3f} sys {usage.ru_stime:.3f}\n")


def read_record(path):
    """CPU seconds of one run from its record."""
    with open(path) as handle:
        text = handle.read().strip()
    found = RECORD_LINE.match(text)
    if not found or "\n" in text:
        raise RecordError(f"garbled CPU record {path}: {text[:80]!r}")
    return float(found.group(1)) + float(found.group(2))


def cpu_seconds():
    """User and sys time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def note_line(runs):
    return f"note: {cpu_seconds():.3f} CPU seconds with children, {runs} ngspice runs"


# RUN FOLDERS

def run_kind(relative):
    """The kind of an ngspice run from its folder under the point's."""
    parts = relative.split(os.sep)
    if parts[0] == "noise":
        return "noise"
    if re.fullmatch(r"free\d*", parts[0]):
        return "free"
    if parts[0] == "model":
        return "model"
    if parts[0].startswith("scan"):
        return "scan"
    if re.fullmatch(r"f\d+\.\d+", parts[-1]):
        return "search"
    return "lock"


def point_runs(folder):
    """[(relative folder, kind, CPU seconds)] of every ngspice run under one command bench's point."""
    runs = []
    for place, _, files in sorted(os.walk(folder)):
        for name in sorted(files):
            if not name.endswith(".sp"):
                continue
            record = os.path.join(place, name[:-3] + RECORD)
            if not os.path.isfile(record):
                raise RecordError(f"no CPU record for {os.path.join(place, name)}")
            relative = os.path.relpath(place, folder)
            runs.append((relative, run_kind(relative), read_record(record)))
    return runs


def bench_note(log):
    with open(log, errors="replace") as handle:
        text = handle.read()
    found = NOTE.findall(text)
    if len(found) != 1:
        garbled = [line for line in text.splitlines() if "CPU seconds" in line]
        raise RecordError(f"{len(found)} CPU notes in {log}" + (f", garbled: {garbled[0]!r}" if garbled else ""))
    return float(found[0][0]), int(found[0][1])


def points(out):
    """Every bench point of a signoff output folder: [(bench, point, folder)]."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise RecordError(f"no spec folder in {out}")
    found = []
    for bench in sorted(os.listdir(spec)):
        if os.path.isdir(os.path.join(spec, bench)):
            for point in sorted(os.listdir(os.path.join(spec, bench))):
                if os.path.isdir(os.path.join(spec, bench, point)):
                    found.append((bench, point, os.path.join(spec, bench, point)))
    if not found:
        raise RecordError(f"no bench ran in {out}")
    return found


def account(out):
    """One row a bench point: {bench, point, runs, ngspice, total} in seconds, or reason for a deck."""
    rows = []
    for bench, point, folder in points(out):
        log = os.path.join(folder, "command.log")
        if not os.path.isfile(log):
            if not os.path.isfile(os.path.join(folder, "run.log")):
                raise RecordError(f"neither command.log nor run.log in {folder}")
            rows.append({"bench": bench, "point": point, "reason": UNACCOUNTED})
            continue
        total, count = bench_note(log)
        runs = point_runs(folder)
        if len(runs) != count:
            raise RecordError(f"{folder}: {len(runs)} CPU records, but the bench counted {count} ngspice runs")
        ngspice = sum(seconds for _, _, seconds in runs)
        if ngspice > total + 0.01:
            raise RecordError(f"{folder}: ngspice runs took {ngspice:.3f} s, more than the bench's {total:.3f} s")
        kinds = {}
        for _, kind, seconds in runs:
            kinds.setdefault(kind, []).append(seconds)
        rows.append({"bench": bench, "point": point, "runs": count, "ngspice": ngspice, "total": total,
                     "kinds": kinds, "list": runs})
    return rows


def minutes(seconds):
    return f"{seconds / 60:.2f}"


def table(outs):
    """Markdown table of CPU minutes of every bench point in the output folders, with totals."""
    lines = ["| run | bench | corner | ngspice runs | ngspice CPU min | bench CPU min |",
             "| --- | --- | --- | --- | --- | --- |"]
    grand = [0, 0.0, 0.0]
    unaccounted = []
    for out in outs:
        name = os.path.basename(os.path.normpath(out))
        sums = [0, 0.0, 0.0]
        for row in account(out):
            if "reason" in row:
                unaccounted.append(f"{name} {row['bench']} {row['point']}")
                lines.append(f"| {name} | {row['bench']} | {row['point']} | not accounted | | |")
                continue
            lines.append(f"| {name} | {row['bench']} | {row['point']} | {row['runs']} | "
                         f"{minutes(row['ngspice'])} | {minutes(row['total'])} |")
            for index, key in enumerate(("runs", "ngspice", "total")):
                sums[index] += row[key]
        lines.append(f"| {name} | total | | {sums[0]} | {minutes(sums[1])} | {minutes(sums[2])} |")
        grand = [a + b for a, b in zip(grand, sums)]
    if len(outs) > 1:
        lines.append(f"| all | total | | {grand[0]} | {minutes(grand[1])} | {minutes(grand[2])} |")
    if unaccounted:
        lines += ["", f"Not accounted ({UNACCOUNTED}): " + ", ".join(unaccounted) + "."]
    return "\n".join(lines)


def run_list(outs):
    """Every ngspice run with its kind and CPU seconds."""
    lines = ["| run | bench | corner | folder | kind | CPU s |", "| --- | --- | --- | --- | --- | --- |"]
    for out in outs:
        name = os.path.basename(os.path.normpath(out))
        for row in account(out):
            for relative, kind, seconds in row.get("list", []):
                lines.append(f"| {name} | {row['bench']} | {row['point']} | {relative} | {kind} | {seconds:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench point of signoff output folders")
    parser.add_argument("out", nargs="+", help="a signoff output folder, such as build/signoff/halver")
    parser.add_argument("--runs", action="store_true", help="list every ngspice run in place of the table")
    options = parser.parse_args(arguments)
    try:
        print(run_list(options.out) if options.runs else table(options.out))
    except (RecordError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
