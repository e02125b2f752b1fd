import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "sweeps/halver_sweeps.toml"
OUT = os.path.join("build", "sweeps")

TUNING_CORNERS = ["ss_cold", "tt", "ff_hot"]
CROSSED = ["ss_hot", "ff_hot_low", "ff_cold", "ss_low_rc", "ff_high_rc", "sf", "fs"]
# the shortest bench of each block, and the figures that the table shows
CROSSED_FIGURES = {
    "startup": ["iref_ramp_ua", "iref_wake_ua", "t98_iref_ns"],
    "mismatch": ["chain_ok", "settle_ns_4g2", "settle_ns_4g8", "swing_mvpp_4g2", "stress_v_4g8"],
    "core": ["free_ghz", "swing_mvpp"],
    "injection": ["gain_ratio_min"],
    "powerdown": ["idd_ua"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def simulate(bench, corners, label, schematic=False, samples=0, defines=()):
    """One signoff sim of a bench at several corners: {corner: {figure: value}}, or with samples
    {corner_sample_N: {figure: value}}."""
    out = os.path.join(OUT, label)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "--out", out, "-j", str(len(os.sched_getaffinity(0)))]
    if schematic:
        command.append("--schematic")
    for define in defines:
        command += ["-D", define]
    print("$ " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    found = {}
    runs = corners if not samples else [f"{corner}_sample_{index}" for corner in corners
                                        for index in range(1, samples + 1)]
    for corner in runs:
        folder = os.path.join(ROOT, out, "spec", bench, corner)
        found[corner] = {}
        for log in ("command.log", "run.log"):
            path = os.path.join(folder, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    found[corner] = {name: float(value) for name, value in FIGURE.findall(handle.read())}
                break
    return found


def cell(value, digits):
    return "missing" if value is None else f"{value:.{digits}g}"


# Magic's own netlist counts the met4 over each MIM against its met3 plate; the merged one that
# the benches simulate does not.
MAGIC_NETLIST = "core_netlist=build/extracted/ilfd_core.spice"


def tuning():
    schematic = simulate("tuning", TUNING_CORNERS, "tuning_schematic", schematic=True)
    magic = simulate("tuning", TUNING_CORNERS, "tuning_magic", defines=[MAGIC_NETLIST])
    extracted = simulate("tuning", TUNING_CORNERS, "tuning")
    header = " | ".join(f"{corner} schematic | {corner} Magic | {corner} merged" for corner in TUNING_CORNERS)
    print(f"\n| code | {header} |\n|" + " --- |" * (1 + 3 * len(TUNING_CORNERS)))
    missing = 0
    for code in range(16):
        values = [run[corner].get(f"free_ghz_code{code}") for corner in TUNING_CORNERS
                  for run in (schematic, magic, extracted)]
        missing += values.count(None)
        print(f"| {code} | " + " | ".join(cell(value, 4) for value in values) + " |")
    return 1 if missing else 0


def windows():
    """Codes 0, 8 and 15 searched on the core's schematic at tt, beside the extracted search in CI."""
    found = simulate("lockrange", ["tt"], "windows_schematic", schematic=True)["tt"]
    print("\n| code | low (GHz) | high (GHz) | range (%) |\n| --- | --- | --- | --- |")
    missing = 0
    for code in (0, 8, 15):
        values = [found.get(f"{name}_code{code}") for name in ("low_ghz", "high_ghz", "range_pct")]
        missing += values.count(None)
        print(f"| {code} | " + " | ".join(cell(value, 5) for value in values) + " |")
    return 1 if missing else 0


SPREAD_SAMPLES = 100
SPREAD_FIGURES = ["iref_ramp_ua", "i_inbuf_ua", "i_inj_ua", "i_pre1_ua", "i_pre2_ua", "i_pre3_ua",
                  "i_pre4_ua", "i_c2c_ua", "t98_iref_ns"]


def spread():
    """Reference and line currents of the bias over 100 mismatch samples at ss_cold."""
    found = simulate("startup", ["ss_cold"], "spread", samples=SPREAD_SAMPLES)
    print(f"\n| figure | samples | mean | sigma over mean (%) | least | largest |\n| --- | --- | --- | --- | --- | --- |")
    missing = 0
    for figure in SPREAD_FIGURES:
        values = [run.get(figure) for run in found.values()]
        missing += values.count(None)
        values = [value for value in values if value is not None]
        if not values:
            print(f"| {figure} | 0 | missing | missing | missing | missing |")
            continue
        mean = sum(values) / len(values)
        sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
        print(f"| {figure} | {len(values)} | {mean:.4g} | {100 * sigma / mean:.3g} | {min(values):.4g} | {max(values):.4g} |")
    return 1 if missing else 0


def crossed():
    results = {bench: simulate(bench, CROSSED, f"crossed_{bench}") for bench in CROSSED_FIGURES}
    columns = [(bench, figure) for bench, figures in CROSSED_FIGURES.items() for figure in figures]
    print("\n| corner | " + " | ".join(f"{bench} {figure}" for bench, figure in columns) + " |")
    print("|" + " --- |" * (len(columns) + 1))
    missing = 0
    for corner in CROSSED:
        values = [results[bench][corner].get(figure) for bench, figure in columns]
        missing += values.count(None)
        print(f"| {corner} | " + " | ".join(cell(value, 4) for value in values) + " |")
    return 1 if missing else 0


WAKE_FIGURES = ["code", "locked", "divider_ok", "settle_ns", "model_wake_ns", "swing_mvpp", "idd_ma"]


def wake():
    """The whole circuit from pd release at 4.5 GHz, tt, with the model's code, and its wake-up plot."""
    found = simulate("wake", ["tt"], "wake")["tt"]
    for figure in WAKE_FIGURES:
        print(f"{figure} = {cell(found.get(figure), 4)}")
    wave = os.path.join(ROOT, OUT, "wake", "spec", "wake", "tt", "4g5", "wave.txt")
    if os.path.isfile(wave):
        sys.path.insert(0, os.path.join(ROOT, "doc"))
        import plots
        path = os.path.join(ROOT, OUT, "wake.png")
        plots.wake(wave, path)
        print(f"wake-up plot: {os.path.relpath(path, ROOT)}")
    missing = [figure for figure in WAKE_FIGURES if figure not in found]
    return 1 if missing or not os.path.isfile(wave) else 0


BAND_CORNERS = ["ss_cold", "tt", "ff_hot"]


def bandmap():
    """Every code's window from the model at the three corners, against the band."""
    found = simulate("bandmap", BAND_CORNERS, "bandmap")
    print("\n| code | " + " | ".join(f"{corner} window (GHz)" for corner in BAND_CORNERS) + " |")
    print("|" + " --- |" * (len(BAND_CORNERS) + 1))
    missing = 0
    for code in range(16):
        row = []
        for corner in BAND_CORNERS:
            low, high = (found[corner].get(f"model_{side}_ghz_code{code}") for side in ("low", "high"))
            missing += (low is None) + (high is None)
            row.append(f"{cell(low, 4)} to {cell(high, 4)}")
        print(f"| {code} | " + " | ".join(row) + " |")
    for figure in ("codes_at_4g2", "codes_at_4g8", "least_margin_mhz"):
        values = [found[corner].get(figure) for corner in BAND_CORNERS]
        missing += values.count(None)
        print(f"{figure}: " + ", ".join(f"{corner} {cell(value, 4)}" for corner, value in zip(BAND_CORNERS, values)))
    return 1 if missing else 0


def searches(corner):
    """Every code's window searched on transistors at one corner, beside the model's, in MHz."""
    found = simulate("searches", [corner], f"searches_{corner}")[corner]
    print("\n| code | low edge, locked to unlocked (GHz) | model | error (MHz) | high edge, locked to unlocked (GHz) "
          "| model | error (MHz) | range | agreement |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    missing = 0
    for code in range(16):
        names = [f"low_locked_ghz_code{code}", f"low_unlocked_ghz_code{code}", f"model_low_ghz_code{code}",
                 f"edge_error_mhz_low{code}", f"high_locked_ghz_code{code}", f"high_unlocked_ghz_code{code}",
                 f"model_high_ghz_code{code}", f"edge_error_mhz_high{code}", f"range_pct_code{code}",
                 f"agree_pct_code{code}"]
        values = [found.get(name) for name in names]
        missing += values.count(None)
        low, low_out, model_low, error_low, high, high_out, model_high, error_high, measured, agree = values
        print(f"| {code} | {cell(low, 6)} to {cell(low_out, 6)} | {cell(model_low, 5)} | {cell(error_low, 3)} | "
              f"{cell(high, 6)} to {cell(high_out, 6)} | {cell(model_high, 5)} | {cell(error_high, 3)} | "
              f"{cell(measured, 4)}% | {cell(agree, 3)}% |")
    print(f"largest edge error: {cell(found.get('largest_error_mhz'), 3)} MHz, against the bracket's midpoint")
    return 1 if missing or "largest_error_mhz" not in found else 0


RIPPLE_CORNERS = ["ss_cold", "ff_hot"]


def ripple():
    """The output phase's peak-to-peak with 10 mV peak on vdda, locked at 4.5 GHz, at ss_cold and ff_hot."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import ripple as ripple_bench
    found = simulate("ripple", RIPPLE_CORNERS, "ripple")
    print("\n| ripple | " + " | ".join(f"{corner} phase (deg pp) | locked" for corner in RIPPLE_CORNERS) + " |")
    print("|" + " --- |" * (2 * len(RIPPLE_CORNERS) + 1))
    missing = 0
    for frequency in ripple_bench.FREQUENCIES:
        label = ripple_bench.label(frequency)
        values = [found[corner].get(f"{name}_{label}") for corner in RIPPLE_CORNERS
                  for name in ("phase_pp_deg", "locked")]
        missing += values.count(None)
        print(f"| {label} | " + " | ".join(cell(value, 3) for value in values) + " |")
    codes = [found[corner].get("code") for corner in RIPPLE_CORNERS]
    missing += codes.count(None)
    print("code: " + ", ".join(f"{corner} {cell(code, 2)}" for corner, code in zip(RIPPLE_CORNERS, codes)))
    return 1 if missing else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["wake", "tuning", "windows", "spread", "crossed", "bandmap", "searches",
                                         "ripple"],
                        help="wake: the whole circuit from pd release at 4.5 GHz, tt, with the model's "
                             "code, and its wake-up plot; tuning: every code's free-running frequency, schematic and extracted, at "
                             "the three corners; windows: codes 0, 8 and 15 searched on the core's "
                             "schematic at tt; spread: the bias currents over 100 mismatch samples at "
                             "ss_cold; crossed: each block's shortest bench at the crossed corners; "
                             "bandmap: every code's model window at the three corners; searches: every "
                             "code's window searched on transistors at --corner; ripple: the "
                             "output phase against 10 mV on the supply at ss_cold and ff_hot")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if arguments.what == "searches":
        return searches(arguments.corner)
    choices = {"wake": wake, "tuning": tuning, "windows": windows, "spread": spread, "crossed": crossed, "bandmap": bandmap,
               "ripple": ripple}
    return choices[arguments.what]()


if __name__ == "__main__":
    sys.exit(main())
