#!/usr/bin/env python3
# ==============================================================================================
# thd_amplitude.py       model THD against amplitude, tt, with the 1% point
# ==============================================================================================
"""Plots the model's THD of the 200 kHz tone against input amplitude: MODEL_JSON PNG [SWEEP].

MODEL_JSON is the parameter file that the model bench wrote at tt (build/typical/spec/model/...);
SWEEP, optional, is the run folder of `make sweep-amplitude` (build/sweep/amplitude:
transistors, extracted core), whose THD points are drawn beside the model's curve.
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model import dr  # noqa: E402
from model.params import build_model, read_parameters  # noqa: E402

AMPLITUDES = np.linspace(0.25, 2.4, 44)


def sweep_points(run):
    """(Vppd, THD dB) from each run of the sweep: its folder spec/tone_amplitude/tt_amplitude_A
    (A the differential peak) and the thd_db line that measure.py wrote to its post.log."""
    folder = re.compile(r"_amplitude_([0-9.eE+-]+)$")
    figure = re.compile(r"^thd_db = (\S+)\s*$")
    points = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "tone_amplitude", "*", "post.log"))):
        m = folder.search(os.path.basename(os.path.dirname(log)))
        if not m:
            raise SystemExit(f"{log}: no amplitude in the folder's name")
        with open(log) as f:
            thd = [float(g.group(1)) for g in map(figure.match, f) if g]
        if len(thd) != 1:
            raise SystemExit(f"{log}: not one thd_db line")
        points.append((2 * float(m.group(1)), thd[0]))
    if not points:
        raise SystemExit(f"{run}: no run of tone_amplitude with a post.log")
    return sorted(points)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    params = read_parameters(argv[0])
    model = build_model(params)
    curve = dr.thd_curve(model, AMPLITUDES)
    level, _ = dr.one_percent_level(model)

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot([a for a, _ in curve], [t for _, t in curve], label="model")
    ax.plot([level], [-40], "o", label=f"model 1% THD: {level:.2f} Vppd")
    if len(argv) == 3:
        pts = sweep_points(argv[2])
        ax.plot([a for a, _ in pts], [t for _, t in pts], "s",
                label="transistors, extracted core (sweep-amplitude)")
    ax.axhline(-60, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("input amplitude (Vppd, differential)")
    ax.set_ylabel("THD (dBc), 200 kHz")
    ax.set_ylim(-100, -20)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"THD against amplitude, model bench at {params.corner} (model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
