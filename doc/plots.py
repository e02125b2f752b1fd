import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from halver import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "halver", "spec")
SWEEPS = os.path.join(ROOT, "build", "sweeps")
OUT = os.path.join(ROOT, "doc")
CORNERS = ("ss_cold", "tt", "ff_hot")


def figures(bench, corner, run=RUN):
    path = os.path.join(run, bench, corner, "command.log")
    with open(path) as handle:
        found = re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)
    if not found:
        raise SystemExit(f"no figures in {path}")
    return {name: float(value) for name, value in found}


def tuning():
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    codes = range(16)
    for index, corner in enumerate(CORNERS):
        for folder, style, label in (("tuning", "o-", corner), ("tuning_magic", ":", None),
                                     ("tuning_schematic", "--", None)):
            values = figures("tuning", corner, os.path.join(SWEEPS, folder, "spec"))
            axis.plot(codes, [values[f"free_ghz_code{code}"] for code in codes], style, ms=3,
                      color=f"C{index}", label=label, lw=1)
    axis.axhspan(2.1, 2.4, color="0.9", label="output band")
    axis.set_title("merged (solid), Magic's netlist (dotted) and schematic (dashed)", fontsize=9)
    axis.set_xlabel("bank code")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "tuning.png"))


def windows():
    extracted = figures("lockrange", "tt")
    peaking = figures("peaking", "tt")
    rows = []
    for code in (0, 8, 15):
        rows.append((f"code {code}, searched", extracted[f"low_ghz_code{code}"], extracted[f"high_ghz_code{code}"], "C0"))
        rows.append((f"code {code}, model", extracted[f"model_low_ghz_code{code}"], extracted[f"model_high_ghz_code{code}"], "C1"))
    rows.append(("code 8, schematic", peaking["low_ghz_peaking"], peaking["high_ghz_peaking"], "C9"))
    rows.append(("code 8, schematic, Lp shorted", peaking["low_ghz_shorted"], peaking["high_ghz_shorted"], "0.5"))
    fig, axis = plt.subplots(figsize=(5.6, 3.2), dpi=100)
    for index, (label, low, high, color) in enumerate(rows):
        axis.barh(index, high - low, left=low, height=0.6, color=color)
    axis.set_yticks(range(len(rows)), [row[0] for row in rows], fontsize=8)
    axis.invert_yaxis()
    axis.axvspan(4.2, 4.8, color="0.9", zorder=0)
    axis.set_xlim(min(row[1] for row in rows) - 0.05, max(row[2] for row in rows) + 0.05)
    axis.set_xlabel("input frequency (GHz), tt")
    axis.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "windows.png"))


def bandmap():
    fig, axis = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        values = figures("bandmap", corner, os.path.join(SWEEPS, "bandmap", "spec"))
        for code in range(16):
            low, high = values[f"model_low_ghz_code{code}"], values[f"model_high_ghz_code{code}"]
            axis.barh(code + (index - 1) * 0.27, high - low, left=low, height=0.25, color=f"C{index}",
                      label=corner if code == 0 else None)
    axis.axvspan(4.2, 4.8, color="0.9", zorder=0)
    axis.set_yticks(range(16))
    axis.invert_yaxis()
    axis.set_ylabel("bank code")
    axis.set_xlabel("input frequency (GHz)")
    axis.set_title("lock windows from the model, extracted core", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "bandmap.png"))


def wake(wave=os.path.join(RUN, "lock", "tt", "4g5", "wave.txt"), path=os.path.join(OUT, "wake.png")):
    data = measure.read_wrdata(wave)
    f_in = 4.5e9
    edges = measure.crossings(data["time"], data["v(out_p)"] - data["v(out_n)"], "rising")
    phase = measure.output_phase(edges, f_in)
    final = measure.final_phase(phase[edges > edges[-1] - 20e-9])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    top.plot(data["time"] * 1e9, data["v(out_p)"] - data["v(out_n)"], lw=0.4)
    top.set_ylabel("tank (V)")
    bottom.plot(edges * 1e9, measure.wrap(phase - final), ".", ms=2)
    bottom.axhspan(-5, 5, color="0.9")
    bottom.set_ylim(-90, 90)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("time (ns); pd falls at 2 ns")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


# FLOORPLAN
# Block outlines in the macro's frame, um: the core's axis at x = 0 and its north edge at y = 0.
# Sizes are the drawn blocks' and the coils' outside size from their models.
FLOORPLAN = [
    ("ilfd_core", -38.2, -66.6, 76.5, 66.6),
    ("ilfd_support", -29.2, -131.2, 66.9, 64.6),
    ("inbuf", -34.9, -197.7, 69.8, 56.5),
    ("prescaler (mirrored)", -132.3, -77.0, 84.1, 77.0),
    ("cml2cmos", -151.9, -40.0, 14.6, 14.7),
    ("bias", -140.0, -131.2, 87.6, 28.2),
    ("tank coil, 8 nH", -104.0, 20.0, 208.0, 208.0),
    ("peaking coil, 8 nH", 48.2, -139.0, 139.0, 139.0),
]
PINS = [
    ("clk_in_p, clk_in_n", 0.0, -207.7), ("out_p, out_n", -161.9, 10.0), ("pd, code0-3", -161.9, -120.0),
    ("div_clk", -161.9, -75.0), ("vdda, vssa", 197.2, -160.0),
]


def floorplan(path=os.path.join(OUT, "floorplan.png")):
    fig, axis = plt.subplots(figsize=(5.2, 5.2), dpi=100)
    for name, x, y, width, height in FLOORPLAN:
        coil = "coil" in name
        axis.add_patch(plt.Rectangle((x, y), width, height, fill=not coil, alpha=0.25 if not coil else 1,
                                     edgecolor="C3" if coil else "C0", linestyle="--" if coil else "-"))
        # a small block gets its name below it
        small = width < 30
        axis.text(x + width / 2, y - 7 if small else y + height / 2, name, ha="center", va="center",
                  fontsize=6 if small else 7)
    for name, x, y in PINS:
        axis.plot(x, y, "k^", ms=4)
        axis.text(x, y + 6, name, ha="center", fontsize=6)
    axis.set_xlim(-175, 215)
    axis.set_ylim(-220, 250)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    floorplan()
    tuning()
    windows()
    bandmap()
    wake()
