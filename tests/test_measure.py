# ==============================================================================================
# test_measure.py        tests of benches/measure.py
# ==============================================================================================
"""Tests of benches/measure.py on synthetic ngspice wrdata tables.

Each table is built like the bench's: CLK with 1 ns edges (rising crossing exactly at
t0 + k*T), and an ADC that holds sample s_k from just after CLK rises through CLK high and
shows another value a_k while CLK is low (tracking), so that a sample taken on the wrong
edge reads a different answer.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402

MEASURE = os.path.join(HERE, "..", "benches", "measure.py")
VDD = 1.8
VCM = 0.9
T = 100e-9          # 10 MHz
T0 = 20e-9          # first rising crossing of CLK
NS = 1e-9


def pwl(points, t):
    pt, pv = zip(*points)
    return np.interp(t, pt, pv)


BASE = ("clk", "en", "ready", "adcp", "adcn")
COMMON = ("vcm", "vdda", "xdut.xp", "xdut.xn", "xdut.v1p", "xdut.v1n", "outp", "outn")
VDDA = 1.7          # off the clock's level, so that v(vdda) alone can give the reference


def phased(s, a, t_end):
    """PWL points: s[k] held from 1 ns after edge k, a[k] in the low phase before it."""
    n = len(s)
    pts = [(0, a[0])]
    for k in range(n):
        tk = T0 + k * T
        pts += [(tk + 0.5 * NS, a[k]), (tk + 1 * NS, s[k]), (tk + 50.5 * NS, s[k]),
                (tk + 51 * NS, a[k + 1] if k + 1 < n else s[k])]
    return pts + [(t_end, s[-1])]


def write_table(path, s, a=None, t_en=30 * NS, t_ready=None, ready_pulses=None,
                split=(0.5, 0.5), names=BASE + COMMON, garble=None, trk_open=0.3 * NS,
                common=None):
    """Table of len(s) clock periods; s[k] held from edge k, a[k] shown in the low phase before it.

    A trk column (when named) is high from 5 ns after CLK falls to trk_open before CLK rises.
    common maps a common-mode column to its (held, low-phase) samples about VDDA/2, in V;
    the others sit at VDDA/2 and carry the output's differential signal.
    """
    n = len(s)
    s = np.asarray(s, float)
    a = 0.5 * s if a is None else np.asarray(a, float)
    clk, trk = [], [(0, 0)]
    for k in range(n):
        tk = T0 + k * T
        clk += [(tk - 0.5 * NS, 0), (tk + 0.5 * NS, VDD), (tk + 49.5 * NS, VDD), (tk + 50.5 * NS, 0)]
        trk += [(tk + 54.75 * NS, 0), (tk + 55.25 * NS, VDD),
                (tk + T - trk_open - 0.25 * NS, VDD), (tk + T - trk_open + 0.25 * NS, 0)]
    t_end = T0 + n * T - 5 * NS
    clk = [(0, 0)] + clk + [(t_end, 0)]
    dif = phased(s, a, t_end)
    common = common or {}
    en = [(0, 0), (t_en - 0.5 * NS, 0), (t_en + 0.5 * NS, VDD), (t_end, VDD)]
    if ready_pulses is None:
        ready_pulses = [(t_ready, t_end + 1)] if t_ready is not None else []
    rdy = [(0, 0)]
    for up, down in ready_pulses:
        rdy += [(up - 0.5 * NS, 0), (up + 0.5 * NS, VDD), (down - 0.5 * NS, VDD), (down + 0.5 * NS, 0)]
    rdy += [(t_end + 2, 0)]
    trk += [(t_end + 1, 0)]
    times = sorted({p[0] for p in clk + dif + en + rdy + trk if p[0] <= t_end})
    t = np.array(times)
    d = pwl(dif, t)
    cols = {"clk": pwl(clk, t), "en": pwl(en, t), "ready": pwl(rdy, t),
            "adcp": VCM + split[0] * d, "adcn": VCM - split[1] * d, "trk": pwl(trk, t),
            "vdda": np.full(len(t), VDDA)}
    for c in COMMON:
        if c == "vdda":
            continue
        side = {"p": 0.5, "n": -0.5}.get(c[-1], 0.0)
        level = pwl(phased(*common[c], t_end), t) if c in common else 0.0
        cols[c] = VDDA / 2 + level + side * d
    with open(path, "w") as f:
        f.write(" time            " + "".join("%-16s" % ("v(%s)" % c) for c in names) + "\n")
        for i in range(len(t)):
            f.write(" % .8e" % t[i] + "".join(" % .8e" % cols[c][i] for c in names) + " \n")
    if garble:
        with open(path) as f:
            lines = f.readlines()
        lines[garble[0]] = garble[1]
        with open(path, "w") as f:
            f.writelines(lines)
    return str(path)


def sine(n, freq, amp, harmonics=(), offset=0.0, phase=0.3):
    k = np.arange(n)
    x = amp * np.sin(2 * np.pi * freq * T * k + phase) + offset
    for h, ah in harmonics:
        x += ah * np.sin(2 * np.pi * h * freq * T * k + 0.7 * h)
    return x


READY = T0 + 5 * T + 30 * NS          # READY rises in period 5: first sample after it is 6
H2, H3 = 10 ** (-70 / 20), 10 ** (-66 / 20)
THD_KNOWN = 10 * math.log10(H2 ** 2 + H3 ** 2)


def run(*args):
    p = subprocess.run([sys.executable, MEASURE] + [str(x) for x in args],
                       capture_output=True, text=True)
    figs = {}
    for ln in p.stdout.splitlines():
        k, v = ln.split(" = ")
        figs[k] = float(v)
    return p.returncode, figs, p.stderr


# ---------- tone: known answers ----------

def test_tone_known_answer(tmp_path):
    s = sine(160, 200e3, 0.5 * 0.99, [(2, 0.5 * 0.99 * H2), (3, 0.5 * 0.99 * H3)], offset=3e-3)
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.99), abs=1e-4)
    assert fig["thd_db"] == pytest.approx(THD_KNOWN, abs=0.01)
    assert fig["offset_mv"] == pytest.approx(3.0, abs=1e-6)


def test_tone_amplitude_factor_two(tmp_path):
    # half the differential amplitude reads -6.02 dB; the swing is split unevenly between the
    # two sides, so only adcp - adcn gives 0 dB (one side doubled, or a half, would not)
    s = sine(160, 200e3, 0.25, [(3, 0.25 * H3)])
    f = write_table(tmp_path / "t.txt", s, t_ready=READY, split=(0.8, 0.2))
    fig = measure.tone(measure.read_table(f), 200e3, 0.5)
    assert fig["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    fig = measure.tone(measure.read_table(f), 200e3, 0.25)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-4)


def test_tone_samples_on_rising_edge(tmp_path):
    # the low phase shows 0.3 s with the opposite sign and another offset: a falling-edge
    # sample would read -10.5 dB and -2 mV instead of 0 dB and +4 mV
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)], offset=4e-3)
    a = -0.3 * s - 0.8e-3
    f = write_table(tmp_path / "t.txt", s, a=a, t_ready=READY)
    fig = measure.tone(measure.read_table(f), 200e3, 0.5)
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert fig["offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_tone_hold_offset_matters(tmp_path):
    # the held value appears 1 ns after CLK rises: a zero hold offset reads the tracked value
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)])
    f = write_table(tmp_path / "t.txt", s, a=-0.3 * s, t_ready=READY)
    tb = measure.read_table(f)
    assert measure.tone(tb, 200e3, 0.5)["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert measure.tone(tb, 200e3, 0.5, hold=0.0)["gain_db"] < -3


def test_tone_sign_and_column_order(tmp_path):
    # +4 mV differential offset reads +4 mV, whatever the order of the columns in the file
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)], offset=4e-3)
    f1 = write_table(tmp_path / "a.txt", s, t_ready=READY)
    f2 = write_table(tmp_path / "b.txt", s, t_ready=READY, names=("adcn", "ready", "adcp", "en", "clk"))
    f3 = write_table(tmp_path / "c.txt", -s, t_ready=READY)
    for f in (f1, f2):
        assert measure.tone(measure.read_table(f), 200e3, 0.5)["offset_mv"] == pytest.approx(4.0, abs=1e-6)
    assert measure.tone(measure.read_table(f3), 200e3, 0.5)["offset_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_tone_harmonic_folding(tmp_path):
    # 3 MHz at 10 MHz: the 2nd harmonic (6 MHz) folds to 4 MHz, the 3rd (9 MHz) to 1 MHz
    n = 160
    k = np.arange(n)
    s = 0.5 * np.sin(2 * np.pi * 0.3 * k) + 1e-3 * np.sin(2 * np.pi * 0.4 * k + 0.2) \
        + 2e-3 * np.sin(2 * np.pi * 0.1 * k + 0.4)
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    fig = measure.tone(measure.read_table(f), 3e6, 0.5)
    assert fig["thd_db"] == pytest.approx(10 * math.log10((1e-6 + 4e-6) / 0.25), abs=0.01)
    assert measure.harmonic_bins(30, 100) == [40, 10, 20, 50]


def test_tone_window_starts_after_ready(tmp_path):
    # a step of the held value 40 samples after READY's first sample: with skip 40 the window
    # holds only the new level
    s = sine(200, 200e3, 0.5, [(3, 0.5 * H3)])
    s[:6 + 40] += 0.2
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    assert measure.tone(measure.read_table(f), 200e3, 0.5)["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    s[6 + 40] += 0.2
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    assert measure.tone(measure.read_table(f), 200e3, 0.5)["offset_mv"] == pytest.approx(2.0, abs=1e-6)


# ---------- R36: common modes ----------

CM_KNOWN = {"vcm": 12e-3, "xdut.xp": -25e-3 + 30e-3, "xdut.xn": -25e-3 - 30e-3,
            "xdut.v1p": 40e-3, "xdut.v1n": 40e-3, "outp": -7e-3 - 30e-3, "outn": -7e-3 + 30e-3}
CM_FIGURES = {"vcm_mv": 12.0, "cm_sec1_mv": -25.0, "cm_bq1_mv": 40.0, "cm_bq2_mv": -7.0}


def constant(level, n=160):
    return np.full(n, level), np.full(n, level)


def test_common_modes_known_answer(tmp_path):
    # each pair 30 mV apart on top of the output's swing, VDDA at 1.7 V against a 1.8 V clock:
    # one side alone, the sum, a doubled figure, a swapped sign or the clock as reference
    # would each miss by 5 mV or more
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)])
    common = {c: constant(v) for c, v in CM_KNOWN.items()}
    f = write_table(tmp_path / "t.txt", s, a=s, t_ready=READY, names=TRACKED, common=common)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc == 0, err
    for name, mv in CM_FIGURES.items():
        assert fig[name] == pytest.approx(mv, abs=1e-4), name
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-4)


def test_common_modes_window_and_instant(tmp_path):
    # integrator 1 reads +40 mV at the end of the track, +60 mV while CLK is high, and
    # +240 mV before the window: only the window's own instants give +40 mV
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)])
    held, low = np.full(160, 60e-3), np.full(160, 40e-3)
    held[:46] += 0.2
    low[:46] += 0.2
    common = {"xdut.v1p": (held, low), "xdut.v1n": (held, low)}
    f = write_table(tmp_path / "t.txt", s, t_ready=READY, names=TRACKED, common=common)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc == 0, err
    assert fig["cm_bq1_mv"] == pytest.approx(40.0, abs=1e-4)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc == 0, err
    assert fig["cm_bq1_mv"] == pytest.approx(60.0, abs=1e-4)
    tb = measure.read_table(f)
    assert measure.common_modes(tb, 100, 40, hold=-1.5e-9)["cm_bq1_mv"] == pytest.approx(40.0, abs=1e-4)
    assert measure.common_modes(tb, 100, 30, hold=-1.5e-9, min_skip=0)["cm_bq1_mv"] > 50


@pytest.mark.parametrize("missing", COMMON)
def test_common_modes_missing_column(tmp_path, missing):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY,
                    names=tuple(c for c in TRACKED if c != missing))
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc != 0 and fig == {} and "v(%s)" % missing in err


@pytest.mark.parametrize("text,msg", [("abc", "not a number"), ("nan", "NaN"), ("", "fields")])
def test_common_modes_garbled_column(tmp_path, text, msg):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY,
                    names=TRACKED)
    with open(f) as h:
        lines = h.readlines()
    fields = lines[900].split()
    fields[TRACKED.index("xdut.v1n") + 1] = text
    lines[900] = " " + " ".join(fields) + "\n"
    with open(f, "w") as h:
        h.writelines(lines)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc != 0 and fig == {} and msg in err


def test_common_modes_misnamed_column(tmp_path):
    # a probe written under another node's name is missing, not read as zero
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY,
                    names=TRACKED)
    with open(f) as h:
        text = h.read()
    with open(f, "w") as h:
        h.write(text.replace("v(xdut.xp)", "v(xdut.x1p)", 1))
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc != 0 and fig == {} and "v(xdut.xp)" in err


# ---------- R8: the start transient ----------

def test_r8_decaying_transient(tmp_path):
    n = 160
    clean = sine(n, 200e3, 0.5, [(2, 0.5 * H2), (3, 0.5 * H3)])
    s = clean.copy()
    r = 6                                      # first sample after READY
    s[r:] += 0.3 * 0.73 ** np.arange(n - r)
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    tb = measure.read_table(f)
    assert measure.tone(tb, 200e3, 0.5, skip=40)["thd_db"] == pytest.approx(THD_KNOWN, abs=0.05)
    # the rule is what keeps it clean: a window at 15 reads the transient
    early = measure.tone(tb, 200e3, 0.5, skip=15, min_skip=0)["thd_db"]
    assert abs(early - THD_KNOWN) > 1
    rc, _, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--skip", 15)
    assert rc != 0 and "R8" in err
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--skip", 40)
    assert rc == 0, err
    assert fig["thd_db"] == pytest.approx(THD_KNOWN, abs=0.05)


# ---------- coherence and clock ----------

def test_coherence_check(tmp_path):
    s = sine(160, 210e3, 0.5, [(3, 0.5 * H3)])
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    rc, _, err = run("tone", f, "--freq", 210e3, "--amp", 0.5)
    assert rc != 0 and "coherent" in err
    # 210 kHz in 200 samples is 4.2 periods: still refused; 250 kHz in 100 samples is 2.5
    with pytest.raises(measure.MeasureError, match="coherent"):
        measure.tone(measure.read_table(f), 250e3, 0.5)
    # 500 kHz in 100 samples is 5 periods: accepted
    f = write_table(tmp_path / "u.txt", sine(160, 500e3, 0.5, [(3, 1e-4)]), t_ready=READY)
    assert measure.tone(measure.read_table(f), 500e3, 0.5)["gain_db"] == pytest.approx(0, abs=1e-4)


def test_fs_from_clock_edges(tmp_path):
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)])
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    edges, y, fs = measure.sample(measure.read_table(f), VDD / 2, 3e-9)
    assert fs == pytest.approx(10e6, rel=1e-9)
    assert edges[0] == pytest.approx(T0, abs=1e-15)
    assert y[:5] == pytest.approx(s[:5], abs=1e-8)     # 9 digits in the table
    # the same run read as a 20 MHz tone window is not coherent at the measured fs
    with pytest.raises(measure.MeasureError, match="coherent"):
        measure.coherent_bin(100, 200e3, 10.01e6)


def test_explicit_vdd_threshold(tmp_path):
    s = sine(160, 200e3, 0.5, [(3, 0.5 * H3)])
    f = write_table(tmp_path / "t.txt", s, t_ready=READY)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--vdd", VDD)
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(0, abs=1e-4)


# ---------- response ----------

def three_tones(n, gains, amp=0.5 / 3, harmonics=()):
    """Samples of the response bench's input sum after gains g200k, g1M, g3M."""
    x = sum(sine(n, f, amp * g, phase=0.3 + 0.4 * i)
            for i, (f, g) in enumerate(zip((200e3, 1e6, 3e6), gains)))
    for h, ah in harmonics:
        x = x + ah * np.sin(2 * np.pi * h * 200e3 * T * np.arange(n) + 0.9)
    return x


G1M, G3M = 10 ** (-2.44 / 20), 10 ** (-30.6 / 20)


def test_response(tmp_path):
    s = three_tones(100, (10 ** (-0.1 / 20), 10 ** (-0.1 / 20) * G1M, 10 ** (-0.1 / 20) * G3M),
                    harmonics=[(2, 1e-4), (3, 1e-4)])
    f = write_table(tmp_path / "r.txt", s, t_ready=READY)
    rc, fig, err = run("response", f, "--amp", 0.5 / 3)
    assert rc == 0, err
    assert fig["gain_200k_db"] == pytest.approx(-0.1, abs=1e-3)
    assert fig["resp_1m_db"] == pytest.approx(-2.44, abs=1e-3)
    assert fig["rej_3m_db"] == pytest.approx(-30.6, abs=1e-3)
    # the reference is the input peak of one tone, not of the sum
    rc, fig, err = run("response", f, "--amp", 0.5)
    assert rc == 0 and fig["gain_200k_db"] == pytest.approx(-0.1 - 20 * math.log10(3), abs=1e-3)


@pytest.mark.parametrize("g1m", [1.25, 0.8])
def test_response_each_tone_its_own_bin(tmp_path, g1m):
    # 1 MHz above and below 200 kHz, and 3 MHz unequal to both: no tone is read for another
    f = write_table(tmp_path / "r.txt", three_tones(100, (1.0, g1m, 0.5)), t_ready=READY)
    rc, fig, err = run("response", f, "--amp", 0.5 / 3)
    assert rc == 0, err
    assert fig["resp_1m_db"] == pytest.approx(20 * math.log10(g1m), abs=1e-3)
    assert fig["rej_3m_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_response_window(tmp_path):
    # a 50-sample window holds 1, 5 and 15 periods; 10 samples do not hold a 200 kHz period
    f = write_table(tmp_path / "r.txt", three_tones(100, (1.0, G1M, G3M)), t_ready=READY)
    rc, fig, err = run("response", f, "--amp", 0.5 / 3, "--nwin", 50)
    assert rc == 0 and fig["resp_1m_db"] == pytest.approx(-2.44, abs=1e-3), err
    rc, _, err = run("response", f, "--amp", 0.5 / 3, "--nwin", 10)
    assert rc != 0 and "not coherent" in err
    short = write_table(tmp_path / "s.txt", three_tones(80, (1.0, G1M, G3M)), t_ready=READY)
    rc, _, err = run("response", short, "--amp", 0.5 / 3, "--nwin", 50)
    assert rc != 0 and "too few samples" in err
    rc, _, err = run("response", f, "--amp", 0)
    assert rc != 0


@pytest.mark.parametrize("g1m", [G1M, 1.1])
def test_response_two_tones(tmp_path, g1m):
    # 200 kHz and 1 MHz only (the model bench's run): no 3 MHz figure, 1 MHz read in both orders
    s = sum(sine(100, f, 0.25 * g, phase=0.3 + 0.4 * i) for i, (f, g) in enumerate(zip((200e3, 1e6), (0.9, 0.9 * g1m))))
    f = write_table(tmp_path / "r.txt", s, t_ready=READY)
    rc, fig, err = run("response", f, "--amp", 0.25, "--tones", "200e3,1e6")
    assert rc == 0, err
    assert fig["gain_200k_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert fig["resp_1m_db"] == pytest.approx(20 * math.log10(g1m), abs=1e-3)
    assert "rej_3m_db" not in fig
    # a caller may lower the skip rule for a ratio of fundamentals (the model bench's 20), never
    # below what it names
    table = measure.read_table(str(f))
    assert measure.response(table, 0.25, skip=20, hold=3e-9, tones=(200e3, 1e6), min_skip=20)["resp_1m_db"] == \
        pytest.approx(20 * math.log10(g1m), abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.response(table, 0.25, skip=19, hold=3e-9, tones=(200e3, 1e6), min_skip=20)
    with pytest.raises(measure.MeasureError):
        measure.response(table, 0.25, skip=20, hold=3e-9, tones=(200e3, 1e6))
    for bad in ("1e6,200e3", "200e3", "200e3,2e6", "200e3,x"):
        rc, _, err = run("response", f, "--amp", 0.25, "--tones", bad)
        assert rc != 0, bad


# ---------- wakeup ----------

T_EN = T0 + 2 * T + 40 * NS           # EN rises in period 2; first sample after it is 3


def step(n, level, settle_at, outliers=()):
    s = np.zeros(n)
    s[3:settle_at] = 0.5 * level
    s[settle_at:] = level
    for i, v in outliers:
        s[i] = level + v
    return s


def t_sample(k):
    return T0 + k * T


def test_wakeup_known_answer(tmp_path):
    f = write_table(tmp_path / "w.txt", step(80, 0.5, 25), t_en=T_EN)
    rc, fig, err = run("wakeup", f)
    assert rc == 0, err
    assert fig["t_wake_us"] == pytest.approx((t_sample(25) - T_EN) * 1e6, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.02, 0.006), (0.006, 0.02)])
def test_wakeup_takes_last_outside_sample(tmp_path, first, second):
    # two excursions outside 1% of 0.5 V (5 mV), larger first or larger last: the last counts
    s = step(80, 0.5, 25, outliers=[(30, first), (37, -second)])
    f = write_table(tmp_path / "w.txt", s, t_en=T_EN)
    fig = measure.wakeup(measure.read_table(f))
    assert fig["t_wake_us"] == pytest.approx((t_sample(38) - T_EN) * 1e6, abs=1e-9)


def test_wakeup_tolerance_and_sign(tmp_path):
    # a 4 mV excursion is inside 1% of -0.5 V and outside 0.5%
    s = step(80, -0.5, 25, outliers=[(40, 0.004)])
    f = write_table(tmp_path / "w.txt", s, t_en=T_EN)
    tb = measure.read_table(f)
    assert measure.wakeup(tb, 0.01)["t_wake_us"] == pytest.approx((t_sample(25) - T_EN) * 1e6, abs=1e-9)
    assert measure.wakeup(tb, 0.005)["t_wake_us"] == pytest.approx((t_sample(41) - T_EN) * 1e6, abs=1e-9)


def test_wakeup_ignores_samples_before_en(tmp_path):
    s = step(80, 0.5, 3)
    s[:3] = 0.0
    f = write_table(tmp_path / "w.txt", s, t_en=T_EN)
    assert measure.wakeup(measure.read_table(f))["t_wake_us"] == pytest.approx((t_sample(3) - T_EN) * 1e6, abs=1e-9)


def test_wakeup_settled_is_tail_mean(tmp_path):
    # the last 10 samples alternate 4 mV about 0.5 V: their mean is 0.5 V and all lie within
    # 1%; the last sample alone (0.504 V) would put the -4 mV ones outside
    s = step(80, 0.5, 25)
    s[-10:] += 0.004 * np.array([-1, 1] * 5)
    f = write_table(tmp_path / "w.txt", s, t_en=T_EN)
    assert measure.wakeup(measure.read_table(f))["t_wake_us"] == pytest.approx((t_sample(25) - T_EN) * 1e6, abs=1e-9)


def test_wakeup_not_settled(tmp_path):
    s = step(80, 0.5, 25)
    s[-12:] = 0.5 + 0.02 * np.arange(12)             # still moving at the end
    f = write_table(tmp_path / "w.txt", s, t_en=T_EN)
    rc, _, err = run("wakeup", f)
    assert rc != 0 and "settle" in err


def test_wakeup_zero_settled(tmp_path):
    f = write_table(tmp_path / "w.txt", step(80, 0.0, 25), t_en=T_EN)
    rc, _, err = run("wakeup", f)
    assert rc != 0 and "zero" in err


# ---------- READY ----------

def test_ready_first_edge(tmp_path):
    # READY pulses in period 5 and again in period 30: the window counts from the first
    s = sine(200, 200e3, 0.5, [(3, 0.5 * H3)])
    s[:46] += 0.2
    s[146:] += 0.2                     # inside the window that would start from the second edge
    pulses = [(READY, READY + 30 * NS), (T0 + 30 * T + 30 * NS, 1.0)]
    f = write_table(tmp_path / "t.txt", s, ready_pulses=pulses)
    assert measure.tone(measure.read_table(f), 200e3, 0.5)["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_no_ready_edge(tmp_path):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5), t_ready=None)
    rc, _, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc != 0 and "READY" in err


# ---------- bad files ----------

def test_missing_file(tmp_path):
    rc, fig, err = run("tone", tmp_path / "none.txt", "--freq", 200e3, "--amp", 0.5)
    assert rc != 0 and fig == {} and "cannot read" in err


def test_signoff_dir(tmp_path, monkeypatch):
    write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.read_table("t.txt")["_path"] == os.path.join(str(tmp_path), "t.txt")


FIELDS = len(BASE + COMMON)


@pytest.mark.parametrize("line,text,msg", [
    (50, " 1.0e-06 0.9 0.9\n", "fields"),
    (50, " 1.0e-06 0.9 abc" + " 0.9" * (FIELDS - 2) + "\n", "not a number"),
    (50, " 1.0e-06 0.9 nan" + " 0.9" * (FIELDS - 2) + "\n", "NaN"),
    (0, " 0.0 1.8 0 0 0.9 0.9\n", "wr_vecnames"),
])
def test_garbled(tmp_path, line, text, msg):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY,
                    garble=(line, text))
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc != 0 and fig == {} and msg in err


def test_missing_column(tmp_path):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY,
                    names=("clk", "en", "ready", "adcp") + COMMON)
    rc, _, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc != 0 and "adcn" in err


def test_too_few_samples(tmp_path):
    f = write_table(tmp_path / "t.txt", sine(120, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY)
    rc, _, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc != 0 and "too few samples" in err


def test_ngspice_header_form(tmp_path):
    # the exact form ngspice 45 writes with wr_singlescale and wr_vecnames
    p = tmp_path / "ng.txt"
    p.write_text(" time            v(clk)          v(adcp)        \n"
                 " 0.00000000e+00  0.00000000e+00  9.00000000e-01 \n"
                 " 5.00000000e-12  3.14159265e-05  9.00000000e-01 \n")
    tb = measure.read_table(str(p))
    assert set(k for k in tb if not k.startswith("_")) == {"time", "clk", "adcp"}
    assert tb["adcp"][1] == 0.9


# ---------- R11: the filter's own sample at the end of the ADC's track ----------

TRACKED = BASE + ("trk",) + COMMON


def test_track_end_is_the_filters_sample(tmp_path):
    # the tracked value (the filter's output) is clean to -80 dBc; the held sample adds the
    # ADC's own H3 of -66 dBc and a 2% gain: the filter's figures must not see either
    h = 10 ** (-80 / 20)
    a = sine(160, 200e3, 0.5, [(3, 0.5 * h)])
    s = 1.02 * a + sine(160, 200e3, 0, [(3, 0.5 * H3)])
    f = write_table(tmp_path / "t.txt", s, a=a, t_ready=READY, names=TRACKED)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(0.0, abs=1e-4)
    assert fig["thd_db"] == pytest.approx(-80, abs=0.05)
    # the ADC's H3 adds in phase to the filter's own, scaled by the 2% gain
    assert fig["thd_adc_db"] == pytest.approx(20 * math.log10((1.02 * h + H3) / 1.02), abs=0.05)
    # without --track-end every figure is the held sample's
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5)
    assert rc == 0, err
    assert fig["gain_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-3)
    assert "thd_adc_db" not in fig


@pytest.mark.parametrize("opens,ok", [(1 * NS, True), (2 * NS, False)])
def test_track_end_refused_after_track_opens(tmp_path, opens, ok):
    # the track opens 1 ns or 2 ns before CLK rises: a sample 1.5 ns before CLK rises is
    # taken in the first case and refused in the second
    a = sine(160, 200e3, 0.5)
    f = write_table(tmp_path / "t.txt", a, a=a, t_ready=READY, names=TRACKED, trk_open=opens)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    if ok:
        assert rc == 0, err
    else:
        assert rc != 0 and fig == {} and "track open" in err


def test_track_end_needs_trk_column(tmp_path):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5), t_ready=READY)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, "--track-end", 1.5e-9)
    assert rc != 0 and fig == {} and "trk" in err


@pytest.mark.parametrize("args", [("--track-end", -1e-9), ("--track-end", 0), ("--hold", -3e-9)])
def test_sampling_instants_on_their_side_of_clk(tmp_path, args):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5), t_ready=READY, names=TRACKED)
    rc, fig, err = run("tone", f, "--freq", 200e3, "--amp", 0.5, *args)
    assert rc != 0 and fig == {}


@pytest.mark.parametrize("level,vdc,gain", [(0.5, 0.5, 1.0), (-0.5, 0.5, -1.0), (0.25, -0.5, -0.5)])
def test_wakeup_dc_gain_with_sign(tmp_path, level, vdc, gain):
    f = write_table(tmp_path / "w.txt", step(80, level, 25), t_en=T_EN)
    rc, fig, err = run("wakeup", f, "--vdc", vdc)
    assert rc == 0, err
    assert fig["gain_dc"] == pytest.approx(gain, abs=1e-9)


def test_log_with_second_core_refused(tmp_path, monkeypatch):
    f = write_table(tmp_path / "t.txt", sine(160, 200e3, 0.5, [(3, 1e-4)]), t_ready=READY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Warning: redefinition of .subckt kazeli_ota, ignored\n")
    assert measure.main(["tone", f, "--freq", "200e3", "--amp", "0.5"]) == 0
    (tmp_path / "run.log").write_text("Warning: redefinition of .subckt kazeli_biquad, ignored\n")
    assert measure.main(["tone", f, "--freq", "200e3", "--amp", "0.5"]) == 2
