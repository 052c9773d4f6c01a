#!/usr/bin/env python3
"""amidcoc datasheet curves: small PNG plots drawn from the simulation output that `make plots`
leaves in build/plots (signoff sim runs of hpf, noise and offset) and build/model_records (the
model's records). Usage: plots.py PLOTS_DIR RECORDS_DIR OUT_DIR. Exits non-zero when an input is
missing or unreadable."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def fail(msg):
    sys.exit("plots: " + msg)


def columns(path, header=False):
    """x and y of an ngspice wrdata file of one real vector (with header: its first line names them)"""
    xs, ys = [], []
    with open(path) as fh:
        if header:
            fh.readline()
        for line in fh:
            parts = line.split()
            if len(parts) != 2:
                fail(f"{path}: unexpected line '{line.strip()}'")
            xs.append(float(parts[0]))
            ys.append(float(parts[1]))
    if not xs:
        fail(f"{path} is empty")
    return xs, ys


def figures(path, name):
    """every echoed 'name = number' value of a run log, in order"""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    pat = re.compile(r"^" + re.escape(name) + r" = (\S+)$")
    values = []
    with open(path) as fh:
        for line in fh:
            m = pat.match(line.strip("\n"))
            if m:
                values.append(float(m.group(1)))
    return values


def need(path):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    return path


def small(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"plots: wrote {out}")


def gain_curves(runs, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, hp, title in ((axes[0], 0, "HPSEL = 0"), (axes[1], 1, "HPSEL = 1")):
        for c in range(6):
            x, y = columns(need(f"{runs}/hpf/typical/gain_r{hp}_c{c}.data"))
            ax.semilogx(x, y, label=f"GAIN {c}")
        ax.set_title(title)
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain from the input pins (dB)")
    axes[1].legend(fontsize=7, loc="lower right")
    small(fig, out)


def corner_curves(runs, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        log = f"{runs}/hpf/{corner}/run.log"
        low = figures(log, "low_khz")
        high = figures(log, "high_khz")
        if len(low) != 6 or len(high) != 6:
            fail(f"{log}: {len(low)} low and {len(high)} high corners, not 6 each")
        axes[0].plot([6 * k for k in range(6)], low, marker="o", label=corner)
        axes[1].plot([6 * k for k in range(6)], high, marker="o", label=corner)
    for ax, lo, hi, title in ((axes[0], 0.6, 1.5, "low range"), (axes[1], 6, 15, "high range")):
        ax.axhline(lo, color="k", ls="--", lw=0.8)
        ax.axhline(hi, color="k", ls="--", lw=0.8)
        ax.set_title(title + " (limits dashed)")
        ax.set_xlabel("gain (dB)")
        ax.set_ylabel("high-pass corner (kHz)")
        ax.grid(True, alpha=0.3)
    axes[1].legend(fontsize=7)
    small(fig, out)


def offset_histogram(runs, out):
    values = []
    logs = sorted(glob.glob(f"{runs}/offset/typical_sample_*/run.log"))
    if not logs:
        fail(f"no offset samples under {runs}/offset")
    for log in logs:
        v = figures(log, "residual_mv")
        if len(v) != 2:
            fail(f"{log}: {len(v)} residual_mv values, not 2")
        values.extend(v)
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    ax.hist(values, bins=15)
    ax.set_xlabel("|residual output offset| (mV), both ranges")
    ax.set_ylabel("cases")
    ax.set_title(f"{len(logs)} mismatch samples, typical (limit 6 mV)")
    small(fig, out)


def noise_curve(runs, out):
    x, y = columns(need(f"{runs}/noise/typical/noise_input.data"))
    fig, ax = plt.subplots(figsize=(4.5, 3.2))
    ax.loglog(x, y)
    ax.axhline(20, color="k", ls="--", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("30 dB, typical (limit 20 at 1 MHz)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    small(fig, out)


def settling(records, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    ax = axes[0]
    for hp, c in ((0, 0), (0, 5), (1, 5)):
        x, y = columns(need(f"{records}/typical/startup_r{hp}_c{c}.dat"), header=True)
        ax.plot([t * 1e6 for t in x], y, label=f"GAIN {c}, HPSEL {hp}")
    ax.set_xlim(0, 60)
    ax.set_ylim(-50, 50)
    ax.set_xlabel("time from the start of the 10 us ramp (us)")
    ax.set_ylabel("differential output offset (mV)")
    ax.set_title("power-up, 20 mV at the source", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    ax = axes[1]
    for name, label in (("step_gain_low", "low range"), ("step_gain_high", "high range")):
        x, y = columns(need(f"{records}/typical/{name}.dat"), header=True)
        ax.plot([t * 1e3 for t in x], y, label=label)
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("differential output offset (mV)")
    ax.set_title("gain steps 0 to 30 dB and back", fontsize=10)
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    small(fig, out)


def main():
    if len(sys.argv) != 4:
        fail("usage: plots.py PLOTS_DIR RECORDS_DIR OUT_DIR")
    plots, records, out = sys.argv[1:]
    runs = f"{plots}/spec"
    gain_curves(runs, f"{out}/plot_gain.png")
    corner_curves(runs, f"{out}/plot_corner.png")
    offset_histogram(f"{plots}/offset/spec", f"{out}/plot_offset.png")
    noise_curve(runs, f"{out}/plot_noise.png")
    settling(records, f"{out}/plot_settling.png")


if __name__ == "__main__":
    main()
