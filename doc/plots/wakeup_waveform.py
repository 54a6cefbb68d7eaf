#!/usr/bin/env python3
# ==============================================================================================
# wakeup_waveform.py     wake-up waveform, wakeup bench at tt, extracted
# ==============================================================================================
"""Plots the sampled differential output, EN and READY of a wakeup run: RUN_FOLDER PNG."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import measure  # noqa: E402
import runs  # noqa: E402

CORNER     = "tt"
TRACK_END  = 1.2e-9      # s before CLK rises, as the bench's post takes its samples
VDC        = 0.5         # V, the bench's differential DC input
TOLERANCE  = 0.01


def main(argv):
    if len(argv) != 2:
        print("usage: wakeup_waveform.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    run, png = argv
    try:
        runs.require_extracted(run)
        table = measure.read_table(os.path.join(run, "spec", "wakeup", CORNER, "wakeup.dat"))
        threshold = measure.threshold(table)
        edges, samples, _ = measure.sample(table, threshold, -TRACK_END)
        t_en = measure.first_rise(table, "en", threshold)
        t_ready = measure.first_rise(table, "ready", threshold)
        wake = measure.wakeup(table, TOLERANCE, None, -TRACK_END)["t_wake_us"] * 1e-6
    except (OSError, ValueError, measure.MeasureError) as e:
        print("wakeup_waveform.py: error: %s" % e, file=sys.stderr)
        return 2

    # samples and logic lines
    after = edges > t_en
    settled = float(np.mean(samples[after][-measure.SETTLE_TAIL:]))
    time_us = table["time"] * 1e6
    figure, (output, logic) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                           gridspec_kw={"height_ratios": [3, 1]})
    output.step(edges * 1e6, samples, where="post", color="tab:blue", linewidth=1.2,
                label="differential output, sampled")
    output.axhline(VDC, color="grey", linestyle=":", linewidth=1, label="DC input")
    output.axhspan(settled * (1 - TOLERANCE), settled * (1 + TOLERANCE), color="tab:orange", alpha=0.25,
                   label="settled output +/-1%")
    output.axvline((t_en + wake) * 1e6, color="tab:orange", linewidth=0.8, linestyle="--")
    output.annotate("%.1f us after EN" % (wake * 1e6), ((t_en + wake) * 1e6, 0.1 * VDC),
                    xytext=(5, 0), textcoords="offset points", fontsize=8)
    output.set_ylabel("V")
    output.legend(loc="center right", fontsize=8)
    output.grid(alpha=0.3)

    logic.plot(time_us, table["en"], color="tab:green", label="EN")
    logic.plot(time_us, table["ready"], color="tab:red", label="READY")
    logic.set_ylabel("V")
    logic.set_xlabel("time (us)")
    logic.legend(loc="right", fontsize=8)
    logic.grid(alpha=0.3)

    output.set_title("Wake-up at 0.5 V DC input (wakeup bench, %s, source: extracted)" % CORNER, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    print("wrote %s: EN at %.3f us, READY at %.3f us, %d samples" % (png, t_en * 1e6, t_ready * 1e6, len(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
