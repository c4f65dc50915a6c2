#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/wander_rom/spec"
OUT = ROOT / "doc/plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]


def figures(path):
    vals = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def main():
    lad = {c: figures(RUN / "ladder" / c / "run.log") for c in CORNERS
           if (RUN / "ladder" / c / "run.log").exists()}
    mac = {c: figures(RUN / "macro" / c / "post.log") for c in CORNERS
           if (RUN / "macro" / c / "post.log").exists()}
    if not lad or not mac:
        sys.exit("plot_figures: no ladder or macro runs under " + str(RUN))

    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for c, v in lad.items():
        codes = [k for k in range(8) if f"swing_mv_c{k}" in v]
        ax.plot(codes, [v[f"swing_mv_c{k}"] for k in codes], marker="o", label=c)
    ax.set_xlabel("trim code")
    ax.set_ylabel("stored-0 swing at SAE (mV)")
    ax.set_title("ladder bench, 5 corners, rom_sa and rom_timing extracted", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "ladder_swing.png", dpi=90)

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    cs = list(mac)
    ax.bar(cs, [mac[c]["access_ns"] for c in cs], color="tab:blue")
    ax.axhline(2.5, color="tab:green", ls="--", lw=1, label="limit at tt 2.5 ns")
    ax.axhline(5.0, color="tab:red", ls="--", lw=1, label="limit at ss_cold 5.0 ns")
    ax.set_ylabel("access time (ns)")
    ax.set_title("macro bench, search + 64 words, rom_sa and rom_timing extracted", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "access_corners.png", dpi=90)

    fig, ax = plt.subplots(figsize=(5.5, 3.2))
    x = range(len(cs))
    ax.bar([i - 0.27 for i in x], [mac[c]["swing0_min_mv"] for c in cs], 0.27, label="swing0 min")
    ax.bar([i for i in x], [mac[c]["swing0_max_mv"] for c in cs], 0.27, label="swing0 max")
    ax.bar([i + 0.27 for i in x], [mac[c]["signal_mv"] for c in cs], 0.27, label="signal min")
    ax.set_xticks(list(x), cs)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_ylabel("mV at SAE")
    ax.set_title("macro bench, 64 words after the search, rom_sa and rom_timing extracted", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "swing_signal_corners.png", dpi=90)


if __name__ == "__main__":
    main()
