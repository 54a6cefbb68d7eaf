#!/usr/bin/env python3
# ==============================================================================================
# response_nominal.py    response bench at tt, extracted, over the nominal
# ==============================================================================================
"""Plots a response run's three tones over the quantized nominal response: RUN_FOLDER PNG."""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402

CORNER    = "tt"
FS        = 10e6

# ---- quantized coefficients ------------------------------------------------------------------
# unit counts over the 8-unit integrating capacitor
SECTION   = {"K1": 4 / 8, "K2": -8 / 8, "K3": 8 / 8}
BIQUAD    = {"K1": 6 / 8, "K2": 0 / 8, "K3": 1 / 8, "K4": 6 / 8, "K5": 6 / 8, "K6": 7 / 8}
FIGURES   = ("gain_200k_db", "resp_1m_db", "rej_3m_db")


def nominal(f):
    """Macro response at frequency f: first-order section times biquad, inverted."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / FS)
    k = SECTION
    section = (-(k["K1"] + k["K2"]) + k["K1"] / z) / ((1 + k["K3"]) - 1 / z)
    k = BIQUAD
    biquad = -(k["K2"] * z ** 2 + (k["K1"] * k["K5"] - k["K2"] - k["K3"]) * z + k["K3"]) / (
        (1 + k["K6"]) * z ** 2 + (k["K4"] * k["K5"] - k["K6"] - 2) * z + 1)
    return -section * biquad


def read_figures(path):
    figures = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\w+) = (\S+)$", line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError("%s: no line for %s" % (path, ", ".join(missing)))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: response_nominal.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    run, png = argv
    try:
        runs.require_extracted(run)
        figures = read_figures(os.path.join(run, "spec", "response", CORNER, "post.log"))
    except (OSError, ValueError) as e:
        print("response_nominal.py: error: %s" % e, file=sys.stderr)
        return 2

    # transistor points, absolute gain
    g200 = figures["gain_200k_db"]
    tones = np.array([200e3, 1e6, 3e6])
    measured = np.array([g200, g200 + figures["resp_1m_db"], g200 + figures["rej_3m_db"]])
    expected = 20 * np.log10(np.abs(nominal(tones)))

    f = np.logspace(4, np.log10(5e6), 400)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(f, 20 * np.log10(np.abs(nominal(f))), color="tab:blue", label="nominal, quantized")
    axes.semilogx(tones, measured, "o", color="tab:red", label="transistors, extracted core")
    relative = expected - expected[0]
    labels = ["gain %+.2f dB (nominal %+.2f)" % (g200, expected[0]),
              "%.2f dB re 200 kHz (nominal %.2f)" % (figures["resp_1m_db"], relative[1]),
              "%.2f dB re 200 kHz (nominal %.2f)" % (figures["rej_3m_db"], relative[2])]
    for t, m, label in zip(tones, measured, labels):
        axes.annotate(label, (t, m), xytext=(-8, -14), textcoords="offset points", ha="right", fontsize=8)
    axes.set_xlim(1e4, 5e6)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("Response, three tones at 1/3 Vppd each (response bench, %s, source: extracted)" % CORNER,
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    print("wrote %s: %s dB at 0.2, 1 and 3 MHz against nominal %s dB" % (
        png, " ".join("%.3f" % m for m in measured), " ".join("%.3f" % e for e in expected)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
