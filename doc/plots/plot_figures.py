#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
# the sign-off run's bench folders, or those of `signoff sim` runs named on the command line
RUN = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build/signoff/wander_rom/spec"
SCHEMATIC = ROOT / "build/macro_schematic/spec"
ENERGY = ROOT / "build/energy_extracted/spec/energy_split/tt/run.log"
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
EXTRACTED = "rom_sa and rom_timing extracted"


def figures(path):
    vals = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def per_corner(folder, log):
    runs = {c: figures(folder / c / log) for c in CORNERS if (folder / c / log).exists()}
    if len(runs) != len(CORNERS):
        sys.exit(f"plot_figures: {log} at {len(runs)} of {len(CORNERS)} corners under {folder}")
    return runs


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)


def main():
    lad = per_corner(RUN / "ladder", "run.log")
    mac = per_corner(RUN / "macro", "post.log")
    mod = per_corner(RUN / "model", "command.log")
    sch = per_corner(SCHEMATIC / "macro", "post.log")
    offsets = {}
    for c in CORNERS:
        logs = sorted((RUN / "sa_offset").glob(f"{c}_sample_*/run.log"))
        offsets[c] = [figures(p)["offset_mv"] for p in logs if "offset_mv" in figures(p)]
        if len(offsets[c]) != 30:
            sys.exit(f"plot_figures: {len(offsets[c])} of 30 offset samples at {c}")
    if not ENERGY.exists():
        sys.exit(f"plot_figures: no energy split run at {ENERGY}")
    energy = figures(ENERGY)

    # swing against trim code
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for c, v in lad.items():
        codes = [k for k in range(8) if f"swing_mv_c{k}" in v]
        ax.plot(codes, [v[f"swing_mv_c{k}"] for k in codes], marker="o", label=c)
    ax.set_xlabel("trim code")
    ax.set_ylabel("stored-0 swing at SAE (mV)")
    ax.set_title(f"ladder bench, 5 corners, {EXTRACTED}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "ladder_swing.png")

    # access at each corner: schematic, extracted, model
    fig, ax = plt.subplots(figsize=(5.8, 3.4))
    x = range(len(CORNERS))
    w = 0.2
    ax.bar([i - 1.5 * w for i in x], [sch[c]["access_ns"] for c in CORNERS], w,
           label="macro bench, schematic")
    ax.bar([i - 0.5 * w for i in x], [mac[c]["access_ns"] for c in CORNERS], w,
           label="macro bench, extracted")
    ax.bar([i + 0.5 * w for i in x], [mod[c]["macro_access_ns"] for c in CORNERS], w,
           label="model bench: macro read, extracted")
    ax.bar([i + 1.5 * w for i in x], [mod[c]["access_ns"] for c in CORNERS], w,
           label="model bench: model")
    ax.set_xticks(list(x), CORNERS)
    ax.axhline(2.5, color="tab:green", ls="--", lw=1, label="limit at tt 2.5 ns")
    ax.axhline(5.0, color="tab:red", ls="--", lw=1, label="limit at ss_cold 5.0 ns")
    ax.set_ylabel("access time (ns)")
    ax.set_ylim(0, 5.5)
    ax.set_title("access: macro bench (own search) and model bench (model's code)", fontsize=9)
    ax.legend(fontsize=6, ncol=2, loc="upper left")
    save(fig, "access_corners.png")

    # swing and signal at SAE
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.bar([i - 0.27 for i in x], [mac[c]["swing0_min_mv"] for c in CORNERS], 0.27, label="swing0 min")
    ax.bar(list(x), [mac[c]["swing0_max_mv"] for c in CORNERS], 0.27, label="swing0 max")
    ax.bar([i + 0.27 for i in x], [mac[c]["signal_mv"] for c in CORNERS], 0.27, label="signal min")
    ax.set_xticks(list(x), CORNERS)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_ylabel("mV at SAE")
    ax.set_title(f"macro bench, 64 words after the search, {EXTRACTED}", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "swing_signal_corners.png")

    # SA offset samples
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    for c in CORNERS:
        ax.hist(offsets[c], bins=range(-14, 15, 2), histtype="step", lw=1.5, label=c)
    ax.set_xlabel("SA input offset, SL - RL (mV)")
    ax.set_ylabel("samples")
    ax.set_title("sa_offset bench, 30 mismatch samples a corner, rom_sa extracted", fontsize=9)
    ax.legend(fontsize=7)
    save(fig, "sa_offset_hist.png")

    # energy split at tt, with the plan's budget of each part
    parts = [("timing", ["timing", "trimdec"], 0.60), ("predecode", ["predec"], 0.10),
             ("rows", ["rowdec"], 0.25), ("four SAs", ["sa0", "sa1", "sa2", "sa3"], 0.65),
             ("latches, START", ["regs"], 0.13), ("precharge", ["precharge"], 0.21),
             ("column select, mux", ["columns"], 0.05), ("divider, ref lines", ["vref", "refline"], 0.03)]
    names = [p for p, _, _ in parts]
    values = [sum(energy[f"e_{k}_pj"] for k in keys) for _, keys, _ in parts]
    budgets = [b for _, _, b in parts]
    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    ax.barh(names[::-1], values[::-1], color="tab:blue", label="split")
    ax.scatter(budgets[::-1], range(len(budgets)), marker="|", s=200, color="tab:red", zorder=3,
               label="budget")
    for i, v in enumerate(values[::-1]):
        ax.text(v, i, f" {v:.2f}", va="center", fontsize=7)
    ax.set_xlim(0, max(values) * 1.2)
    ax.set_xlabel("energy per read (pJ)")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title(f"energy_split bench, tt, extracted: {energy['e_sum_pj']:.2f} pJ a read", fontsize=9)
    save(fig, "energy_split.png")


if __name__ == "__main__":
    main()
