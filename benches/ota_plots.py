"""OTA datasheet curves from the ota_ac and ota_loop runs.

Run both benches at the four locked corners into build/plot/, then this script:

    for c in tt ss_hot ss_cold ff_cold; do
        signoff sim signoff/achbpdsm.toml ota_ac --corner $c --out build/plot/ota_ac_$c
        signoff sim signoff/achbpdsm.toml ota_loop --corner $c --out build/plot/ota_loop_$c
    done
    python3 benches/ota_plots.py
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(bench, corner, name):
    """Columns of a wrdata file: x, y1, [x, y2, ...] -> x and the y columns."""
    pat = os.path.join(ROOT, "build", "plot", f"{bench}_{corner}", "spec", bench, corner, name)
    hits = glob.glob(pat)
    if not hits:
        sys.exit(f"missing {pat}: run the benches first (see the docstring)")
    d = np.loadtxt(hits[0])
    return d[:, 0], d[:, 1::2]


def bode():
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for c in CORNERS:
        f, y = load("ota_ac", c, "ota_ac_bode.txt")
        ax1.semilogx(f, y[:, 0], label=c)
        ax2.semilogx(f, y[:, 1])
    ax1.axhline(60, color="grey", lw=0.8, ls="--")
    ax1.set_ylabel("|A| (dB)")
    ax1.set_ylim(-20, 80)
    ax1.legend(fontsize=8)
    ax1.set_title("OTA open loop, 10 k to X + 0.4 pF per side, bias cell (ota_ac)", fontsize=9)
    ax2.axhline(-180 + 55, color="grey", lw=0.8, ls="--")
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.set_xlim(1e3, 1e10)
    ax2.set_ylim(-270, 0)
    for a in (ax1, ax2):
        a.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "ota_bode.png"), dpi=90)


def steps():
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.0, 5.0))
    for c in CORNERS:
        t, y = load("ota_loop", c, "ota_loop_steps.txt")
        m = (t > 4.5e-9) & (t < 10e-9)
        ax1.plot(t[m] * 1e9, (y[m, 0] - y[m, 0][0]) * 1e3, label=c)
        m = (t > 14e-9) & (t < 60e-9)
        ax2.plot(t[m] * 1e9, (y[m, 1] - y[m, 1][0]) * 1e3, label=c)
    ax1.set_ylabel("v_X diff. (mV)")
    ax1.set_xlabel("time (ns): 10 uA differential step into X at 5 ns")
    ax1.legend(fontsize=8)
    ax1.set_title("OTA loops in the resonator, code 128, bias cell (ota_loop)", fontsize=9)
    ax2.set_ylabel("V_o CM change (mV)")
    ax2.set_xlabel("time (ns): 10 mV vocm step at 15 ns")
    for a in (ax1, ax2):
        a.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "ota_steps.png"), dpi=90)


if __name__ == "__main__":
    bode()
    steps()
