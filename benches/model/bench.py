#!/usr/bin/env python3
# ==============================================================================================
# bench.py               model bench: block runs, the model, the transistors
# ==============================================================================================
"""The model bench of the Kazeli filter, one corner a run (a signoff command bench).

    python3 benches/model/bench.py

signoff starts it in the project's root with SIGNOFF_HEADER (models and corner), SIGNOFF_NETLIST
(the listed cells, the biquad core extracted), SIGNOFF_DIR (its folder) and SIGNOFF_TEMP set.
Every simulation goes through those two files:

    switch.sp    the unit capacitance and the virtual-ground switch's charge injection
    ota_dc.sp    the OTA's differential DC transfer over its whole range (the swing curve)
    loop.sp      each OTA in each held phase of its loop: small-step settling, its time
                 constant, and output noise (.noise, 1 kHz to 10 GHz, at least ten times the
                 loop's bandwidth 1/(2 pi tau))
    lag.sp       the first-order section's X lag at the biquad's sampling instant (R12)
    tones.sp     the whole filter, 200 kHz and 1 MHz at 0.5 Vppd each in one run

The loop networks and lag.sp take the drawn core's capacitances from the extraction in
SIGNOFF_NETLIST. The block figures fill the model's parameter file (model.json), `python3 -m
model` prints the model's figures, and the whole filter's 1 MHz response gives
match_1m_db = |model - transistors|. Any failed run, missing figure or unreadable file stops
the bench with a message and exit status 1.
"""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from model import netlist  # noqa: E402

HERE     = os.path.join(ROOT, "benches", "model")
OUT_STEP = 5e-3          # V, differential output step of the loop runs (linear settling)
STEP_AT  = 10.2e-9       # s, end of that step's 0.2 ns ramp
FSTOP    = 1e10          # Hz, top of the .noise integration in loop.sp
ROLES    = ("sec1", "bq1", "bq2")
# the transistors' window starts 20 samples after READY, not the tone bench's 40 (design review
# R8, for THD): a start transient of |z| = 0.73 leaves under 0.001 dB on a ratio of two
# fundamentals at 20 (a recorded tt run read within 0.0007 dB of the value at 40)
SKIP     = 20
FIGURE   = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    """A run or a file that gives no valid figure."""


# ==============================================================================================
# Runs
# ==============================================================================================

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def spice(name, params=None, expect=(), run_name=None):
    """Run benches/model/NAME.sp through the corner's header and netlist; its echoed figures."""
    folder = os.path.join(env("SIGNOFF_DIR"), run_name or name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(HERE, name + ".sp")) as f:
        lines = f.read().split("\n")
    deck = [f"Kazeli model bench: {name}",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}"]
    deck += [f".param {k}={v:.6g}" for k, v in (params or {}).items()]
    deck += [ln.replace("$ROOT", ROOT) for ln in lines[1:]]
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                         stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise BenchError(f"{name}: ngspice wrote no log")
    fig = {}
    with open(log, errors="replace") as f:
        for ln in f:
            if ln.lower().startswith("error") or "fatal" in ln.lower() or "aborted" in ln.lower():
                raise BenchError(f"{name}: {log}: {ln.strip()}")
            m = FIGURE.match(ln)
            if m:
                try:
                    fig[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise BenchError(f"{name}: {log}: unparsed figure: {ln.strip()}") from None
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {run.returncode} ({log})")
    for key in expect:
        if key not in fig or not math.isfinite(fig[key]):
            raise BenchError(f"{name}: {key} missing from {log}")
    return fig, folder


def table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames: the named columns."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    except (OSError, ValueError) as err:
        raise BenchError(f"{path}: {err}") from None
    out = []
    for name in columns:
        if name not in head:
            raise BenchError(f"{path}: no column {name}")
        k = head.index(name)
        if not rows or any(len(r) != len(head) for r in rows):
            raise BenchError(f"{path}: ragged or empty table")
        out.append([r[k] for r in rows])
    return out


# ==============================================================================================
# Extracted capacitances
# ==============================================================================================

# split ports of the core that the level above joins: gate side to virtual ground, CMFB sense
# gates to the outputs
JOINED = {"i1a": "g1a", "i1b": "g1b", "i2a": "g2a", "i2b": "g2b",
          "s1p": "v1p", "s1n": "v1n", "s2p": "yp", "s2n": "yn"}


def extracted_caps(path):
    """Capacitors of the kazeli_biquad subcircuit in PATH: {frozenset((a, b)): farads}, with
    the split ports joined (a capacitor across a joined pair becomes a one-net key)."""
    try:
        lines = netlist.logical_lines(path)
    except netlist.NetlistError as err:
        raise BenchError(str(err)) from None
    caps = {}
    inside = False
    for ln in lines:
        word = ln.split()
        key = word[0]
        if key == ".subckt":
            inside = len(word) > 1 and word[1] == "kazeli_biquad"
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("c"):
            if len(word) < 4:
                raise BenchError(f"{path}: unparsed capacitor: {ln}")
            try:
                value = float(word[3])
            except ValueError:
                raise BenchError(f"{path}: unparsed capacitor: {ln}") from None
            a, b = (JOINED.get(n.lower(), n.lower()) for n in word[1:3])
            pair = frozenset((a, b))
            caps[pair] = caps.get(pair, 0.0) + value
    return caps


def on_net(caps, net, but=()):
    """Total capacitance from NET to every other net, except those in BUT."""
    net = net.lower()
    skip = {b.lower() for b in but}
    total = 0.0
    for pair, c in caps.items():
        if net in pair and len(pair) == 2:
            other = next(iter(pair - {net}))
            if other not in skip:
                total += c
    return total


def between(caps, a, b):
    return caps.get(frozenset((a.lower(), b.lower())), 0.0)


def mean_sides(f, a, b):
    return 0.5 * (f(a) + f(b))


# ==============================================================================================
# Block figures
# ==============================================================================================

def swing_curve(folder):
    vout, vin = table(os.path.join(folder, "ota_dc.dat"), ("vout_v", "vin_v"))
    # the servo's input saturates at 0.2 V past the swing: keep the points it still controls
    keep = [(o, i) for o, i in zip(vout, vin) if abs(i) < 0.15]
    if len(keep) < 20:
        raise BenchError("ota_dc: fewer than 20 points inside the servo's range")
    zero = min(keep, key=lambda p: abs(p[0]))[1]
    keep.sort()
    pts = []
    for o, i in keep:
        # the model needs both columns strictly rising: a point that repeats or turns back
        # (the solver's last digits near zero output) is dropped
        if pts and (o <= pts[-1][0] + 1e-6 or i - zero <= pts[-1][1]):
            continue
        pts.append((o, i - zero))
    return [p[0] for p in pts], [p[1] for p in pts], zero


def step_residual(folder, t_phase):
    """The small step's residual at t_phase (signed, positive while short of the final value)
    and the loop's time constant: the time its residual takes from 1e-2 to 1e-4, over ln 100."""
    t, v = table(os.path.join(folder, "step.dat"), ("time", "vo"))
    if t[-1] < STEP_AT + t_phase + 40e-9:
        raise BenchError(f"{folder}: step run too short")

    def at(x):
        for k in range(1, len(t)):
            if t[k] >= x:
                w = (x - t[k - 1]) / (t[k] - t[k - 1])
                return v[k - 1] + w * (v[k] - v[k - 1])
        raise BenchError(f"{folder}: no sample at {x}")
    start = at(STEP_AT - 0.5e-9)
    final = at(t[-1] - 1e-9)
    if abs(final - start) < 1e-5:
        raise BenchError(f"{folder}: no step at the output")
    left = [(tk, (final - vk) / (final - start)) for tk, vk in zip(t, v) if tk >= STEP_AT]

    def last_above(level):
        above = [tk for tk, r in left if abs(r) > level]
        if not above:
            raise BenchError(f"{folder}: the residual never exceeds {level}")
        return above[-1]
    t1, t2 = last_above(1e-2), last_above(1e-4)
    if t2 <= t1 or t2 > t[-1] - 20e-9:
        raise BenchError(f"{folder}: the step does not settle to 1e-4 inside the run")
    return (final - at(STEP_AT + t_phase)) / (final - start), (t2 - t1) / math.log(100)


def main():
    env("SIGNOFF_DIR")
    netlist_path = env("SIGNOFF_NETLIST")
    temp_c = float(env("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # ---- capacitances of the drawn core --------------------------------------------------------
    caps = extracted_caps(netlist_path)
    extracted = bool(caps)
    if not extracted:
        print("note: no capacitor in kazeli_biquad: the core is not extracted, parasitics 0",
              file=sys.stderr)
    own = {"g1a": "v1p", "g1b": "v1n", "g2a": "yp", "g2b": "yn"}
    vg = {n: on_net(caps, n, but=(own[n],)) for n in own}
    vg_fb = {n: between(caps, n, own[n]) for n in own}
    cpar_bq1 = 0.5 * (vg["g1a"] + vg["g1b"])
    cpar_bq2 = 0.5 * (vg["g2a"] + vg["g2b"])
    cfb_bq1 = 0.5 * (vg_fb["g1a"] + vg_fb["g1b"])
    cfb_bq2 = 0.5 * (vg_fb["g2a"] + vg_fb["g2b"])
    cx_core = mean_sides(lambda n: on_net(caps, n), "xp", "xn")
    cv1 = mean_sides(lambda n: on_net(caps, n, but=("g1a", "g1b")), "v1p", "v1n")
    cy = mean_sides(lambda n: on_net(caps, n, but=("g2a", "g2b")), "yp", "yn")
    cbk = {k: mean_sides(lambda n: on_net(caps, n), f"xsc_k{k}ab", f"xsc_k{k}bb") for k in "13456"}

    # the first-order section stays schematic: its wire loads as spice/ gives them
    sec1_vg = 20e-15
    sec1_x = 40e-15 + 30e-15 + cx_core

    # ---- unit, switch, swing curve -------------------------------------------------------------
    sw, _ = spice("switch", expect=("cu_f", "q0_fc", "dqdv_fc_per_v"))
    cu = sw["cu_f"]
    _, dc_folder = spice("ota_dc")
    vout, vin, offset = swing_curve(dc_folder)
    small = [(o, i) for o, i in zip(vout, vin) if abs(o) <= 0.1]
    slope = (small[-1][1] - small[0][1]) / (small[-1][0] - small[0][0])
    a0 = 1.0 / abs(slope)

    # ---- section lag and the phase's length ----------------------------------------------------
    lag, _ = spice("lag", {"cxw": cx_core, "cbk1": cbk["1"], "cbk3": cbk["3"]},
                   expect=("lag_ns", "re_ppm", "p2_ns"))
    t_phase = lag["p2_ns"] * 1e-9

    # ---- held loops: bandwidth, settling, noise ------------------------------------------------
    u = cu
    states = {
        ("sec1", 1): dict(cin=4 * u, cfb=8 * u, cl=sec1_x, cpar=sec1_vg),
        ("sec1", 2): dict(cin=12 * u, cfb=16 * u, cl=sec1_x + 7 * u + cbk["1"] + cbk["3"], cpar=sec1_vg),
        ("bq1", 1):  dict(cin=12 * u, cfb=8 * u + cfb_bq1, cl=cv1, cpar=cpar_bq1),
        ("bq1", 2):  dict(cin=0.0, cfb=8 * u + cfb_bq1, cl=cv1 + 6 * u + cbk["5"], cpar=cpar_bq1),
        ("bq2", 1):  dict(cin=1 * u, cfb=8 * u + cfb_bq2, cl=cy, cpar=cpar_bq2),
        ("bq2", 2):  dict(cin=6 * u, cfb=15 * u + cfb_bq2, cl=cy + 6 * u + cbk["4"] + 1e-12, cpar=cpar_bq2),
    }
    noise = {r: {} for r in ROLES}
    settle = {}
    loops = {}
    for (role, phase), c in states.items():
        vstep = OUT_STEP * c["cfb"] / (c["cin"] + 1e-15)
        fig, folder = spice("loop", dict(c, ct=1e-15, vstep=vstep), expect=("onoise_v2",),
                            run_name=f"loop_{role}_p{phase}")
        settle[f"{role}_p{phase}"], tau = step_residual(folder, t_phase)
        fig["f_loop_hz"] = 1 / (2 * math.pi * tau)
        if 10 * fig["f_loop_hz"] > FSTOP:
            raise BenchError(f"loop {role} P{phase}: bandwidth {fig['f_loop_hz']:.3g} Hz: "
                             f"noise integrated to {FSTOP:.3g} Hz is under ten times it")
        noise[role][f"p{phase}"] = fig["onoise_v2"]
        loops[(role, phase)] = fig

    inject_gain = sw["dqdv_fc_per_v"] * 1e-15 / (6 * cu) / a0

    params = {
        "corner": corner,
        "temp_c": temp_c,
        "cu_f": cu,
        "ota": {r: {"vout_v": vout, "vin_v": vin, "noise_v2": noise[r]} for r in ROLES},
        "settle": settle,
        "inject_gain": inject_gain,
        "lag_s": lag["lag_ns"] * 1e-9,
        "cpar_f": {"sec1_vg": sec1_vg, "bq1_vg": cpar_bq1, "bq2_vg": cpar_bq2},
        "note": "written by benches/model/bench.py from block runs at this corner",
    }
    path = os.path.join(env("SIGNOFF_DIR"), "model.json")
    with open(path, "w") as f:
        json.dump(params, f, indent=1)

    # ---- the model -----------------------------------------------------------------------------
    run = subprocess.run([sys.executable, "-m", "model", path], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"model: exit status {run.returncode}: {run.stderr.strip()}")
    model = {}
    for ln in run.stdout.splitlines():
        m = FIGURE.match(ln)
        if m:
            model[m.group(1)] = float(m.group(2))
    for key in ("dr_db", "resp_1m_db"):
        if key not in model or not math.isfinite(model[key]):
            raise BenchError(f"model: {key} missing from its output")

    # ---- the transistors -----------------------------------------------------------------------
    _, folder = spice("tones")
    measure.check_log(folder)
    try:
        trans = measure.response(measure.read_table(os.path.join(folder, "tones.dat")), 0.25,
                                 nwin=50, skip=SKIP, hold=-1.2e-9, tones=(200e3, 1e6), min_skip=SKIP)
    except measure.MeasureError as err:
        raise BenchError(f"tones: {err}") from None

    # ---- figures -------------------------------------------------------------------------------
    out = {
        "cu_ff": cu * 1e15,
        "a0_db": 20 * math.log10(a0),
        "ota_offset_uv": offset * 1e6,
        "swing_vppd": 2 * min(-vout[0], vout[-1]),
        "inject_q0_fc": sw["q0_fc"],
        "inject_dqdv_fc_per_v": sw["dqdv_fc_per_v"],
        "lag_ns": lag["lag_ns"],
        "lag_re_ppm": lag["re_ppm"],
        "p2_ns": lag["p2_ns"],
        "cpar_bq1_ff": cpar_bq1 * 1e15,
        "cpar_bq2_ff": cpar_bq2 * 1e15,
        "cx_core_ff": cx_core * 1e15,
    }
    for (role, phase), fig in loops.items():
        out[f"f_loop_{role}_p{phase}_mhz"] = fig["f_loop_hz"] / 1e6
        out[f"settle_{role}_p{phase}_ppm"] = settle[f"{role}_p{phase}"] * 1e6
        out[f"noise_{role}_p{phase}_uvrms"] = math.sqrt(fig["onoise_v2"]) * 1e6
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    for ln in run.stdout.splitlines():
        if FIGURE.match(ln):
            print(ln)
    print(f"trans_resp_1m_db = {trans['resp_1m_db']:.6g}")
    print(f"trans_gain_200k_db = {trans['gain_200k_db']:.6g}")
    print(f"match_1m_db = {abs(model['resp_1m_db'] - trans['resp_1m_db']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"model bench: error: {err}", file=sys.stderr)
        sys.exit(1)
