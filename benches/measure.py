#!/usr/bin/env python3
# ==============================================================================================
# measure.py             sampled-data figures from the benches' tables
# ==============================================================================================
"""Sampled-data figures of the Kazeli filter from the tables its ngspice benches write.

    measure.py tone FILE --freq 200e3 --amp 0.5 [--nwin 100] [--skip 40]
    measure.py response FILE --amp 0.1667 [--nwin 50] [--skip 40]
    measure.py wakeup FILE [--tol 0.01] [--vdc 0.5]
    common: [--vdd V] [--hold 3e-9] [--track-end 1.5e-9]

Input: the table of ngspice's `wrdata` after
    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(clk) v(en) v(ready) v(adcp) v(adcn)
(tone also needs v(vdda), v(vcm) and the common-mode pairs named below), that is, a first
line of white-space separated names (`time v(clk) v(en) ...`), then one row of numbers per
time point, the time column first. Columns are found by name, in any order;
`v(clk)` and `clk` are the same name. A relative FILE is taken in $SIGNOFF_DIR when set.

Sampling (the bench's ADC: 1 pF per side, tracks in P2, holds from CLK rising):
    threshold   th = vdd/2, with vdd from --vdd, else the highest v(clk)
    edge k      t_k, the k-th rising crossing of v(clk) through th (linear interpolation)
    sample k    y_k = (v(adcp) - v(adcn)) at t_k + offset (linear interpolation)
    fs          1 / mean clock period; every period must lie within 1% of the mean
The filter's own figures are taken at the end of the ADC's track, offset = -track_end: the
voltage across the 1 pF while it still tracks the output, the value an ideal ADC takes. The
table must then hold v(trk), the track switch's gate, and every such instant must find it
above th (the track still closed); a later instant is refused. Without --track-end every
figure is the held sample, offset = +hold. tone prints the held sample's THD beside the
filter's as thd_adc_db, the bench ADC's own figure.
READY's and EN's instants are their first rising crossings of th.

tone:     the window is nwin samples from sample r + skip, r the first sample after READY
          rises (so the window starts at least skip periods after READY). Skip below 40 is
          refused (design review R8: a start transient with |z| = 0.73 still reads -65 dBc
          at 15 samples). The window must hold a whole number of input periods:
          c = nwin * freq / fs within 1e-4 of an integer m (leakage below -80 dBc).
          With X = DFT of the window, A(b) = 2|X(b)|/nwin (|X(b)|/nwin at DC and Nyquist):
          gain_db   = 20 log10(A(m) / amp), amp the differential input peak
          thd_db    = 10 log10(sum of A(b_h)^2 for h = 2..9 / A(m)^2), b_h = h m folded into
                      0..nwin/2; harmonics that fold onto DC or onto m are left out, and a bin
                      reached by several harmonics is counted once
          offset_mv = 1000 * mean of the window
          Common modes, each the mean over the window's sampling instants of the pair's
          average less v(vdda)/2, in mV: vcm_mv (v(vcm) alone), cm_sec1_mv (xdut.xp,
          xdut.xn: the first-order section), cm_bq1_mv (xdut.v1p, xdut.v1n: integrator 1),
          cm_bq2_mv (outp, outn: the biquad's output, the macro's).
response: one run holding tones of equal input peak amp (--tones: 200 kHz, then 1 MHz and/or
          3 MHz; all three by default), one window as in tone, coherent for each: with m_f
          each tone's bin, gain_200k_db = 20 log10(A(m_200k) / amp),
          resp_1m_db = 20 log10(A(m_1M) / A(m_200k)), rej_3m_db = 20 log10(A(m_3M) / A(m_200k)).
wakeup:   the samples from the first edge after EN rises; settled value y_s = mean of the last
          10 samples (|y_s| must exceed 1 mV); k = the first sample after which every sample
          lies within tol * |y_s| of y_s, which must come before those last 10:
          t_wake_us = (t_k - t_EN) * 1e6; with --vdc, gain_dc = y_s / vdc, with its sign
          (the macro is non-inverting: +1).
A run log ($SIGNOFF_DIR/run.log) that shows a second definition of kazeli_biquad ignored is
refused: a schematic core must never stand in for the extracted one unnoticed.
Any missing or garbled file, missing column, NaN, too few samples, missing READY or EN edge,
or a window that is not coherent stops with a message and exit status 2.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

MIN_SKIP = 40            # design review R8
COHERENCE_TOL = 1e-4     # cycles
PERIOD_TOL = 0.01        # relative spread of clock periods
SETTLE_TAIL = 10         # wakeup: samples averaged for the settled value
MIN_SETTLED = 1e-3       # V, wakeup: smallest settled value taken as a step


class MeasureError(Exception):
    """A table or a request that gives no valid figure."""


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def canonical(name):
    """'v(clk)', 'V(CLK)' and 'clk' -> 'clk'."""
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read_table(path):
    """ngspice wrdata table (singlescale, vecnames) -> {name: array}, 'time' first."""
    path = resolve(path)
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e.strerror or e))
    lines = [ln for ln in lines if ln.strip()]
    if not lines:
        raise MeasureError("%s is empty" % path)
    names = lines[0].split()
    try:
        float(names[0])
        raise MeasureError("%s: first line holds numbers, not names (set wr_vecnames)" % path)
    except ValueError:
        pass
    keys = [canonical(n) for n in names]
    if keys[0] != "time":
        raise MeasureError("%s: first column is %r, not time" % (path, names[0]))
    if "time" in keys[1:]:
        raise MeasureError("%s: several time columns (set wr_singlescale)" % path)
    if len(set(keys)) != len(keys):
        raise MeasureError("%s: a column name appears twice" % path)
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        tok = ln.split()
        if len(tok) != len(names):
            raise MeasureError("%s line %d: %d fields, header has %d" % (path, i, len(tok), len(names)))
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            raise MeasureError("%s line %d: not a number: %r" % (path, i, ln.strip()[:60]))
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError("%s line %d: NaN or infinite value" % (path, i))
        rows.append(vals)
    if len(rows) < 2:
        raise MeasureError("%s: fewer than two rows of data" % path)
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError("%s: time decreases" % path)
    table = {k: data[:, j] for j, k in enumerate(keys)}
    table["_path"] = path
    return table


def column(table, name):
    if name not in table:
        have = ", ".join(k for k in table if not k.startswith("_"))
        raise MeasureError("%s: no column v(%s) (has %s)" % (table["_path"], name, have))
    return table[name]


def rising_crossings(t, v, th):
    """Times where v rises through th, linearly interpolated."""
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def threshold(table, vdd=None):
    if vdd is not None:
        return vdd / 2
    vmax = float(np.max(column(table, "clk")))
    if vmax <= 0:
        raise MeasureError("%s: v(clk) never rises above 0" % table["_path"])
    return vmax / 2


def first_rise(table, name, th):
    edges = rising_crossings(table["time"], column(table, name), th)
    if len(edges) == 0:
        raise MeasureError("%s: no rising edge of %s" % (table["_path"], name.upper()))
    return float(edges[0])


def sample(table, th, hold):
    """Edge times, differential samples y_k at t_k + hold, and fs from the clock edges.

    A negative hold samples before CLK rises, at the end of the ADC's track: v(trk) must be
    above th there.
    """
    t = table["time"]
    edges = rising_crossings(t, column(table, "clk"), th)
    diff = column(table, "adcp") - column(table, "adcn")
    edges = edges[(edges + hold <= t[-1]) & (edges + hold >= t[0])]
    if len(edges) < 3:
        raise MeasureError("%s: fewer than 3 clock edges" % table["_path"])
    periods = np.diff(edges)
    tp = (edges[-1] - edges[0]) / (len(edges) - 1)
    if np.max(np.abs(periods - tp)) > PERIOD_TOL * tp:
        raise MeasureError("%s: clock periods spread more than %g%% (%.4g to %.4g ns)" % (
            table["_path"], 100 * PERIOD_TOL, periods.min() * 1e9, periods.max() * 1e9))
    if hold < 0:
        # edges before the ADC's first track have nothing to take; every later one must
        # find the track still closed
        trk = np.interp(edges + hold, t, column(table, "trk"))
        tracking = np.nonzero(trk > th)[0]
        first = int(tracking[0]) if len(tracking) else 0
        late = np.nonzero(trk[first:] <= th)[0]
        if len(late):
            k = first + int(late[0])
            raise MeasureError("%s: sample at %.4g ns finds the ADC's track open (v(trk) = %.3g V)" % (
                table["_path"], (edges[k] + hold) * 1e9, trk[k]))
        edges = edges[first:]
        if len(edges) < 3:
            raise MeasureError("%s: fewer than 3 tracked clock edges" % table["_path"])
    y = np.interp(edges + hold, t, diff)
    return edges, y, 1.0 / tp


def window(table, nwin, skip, th, hold, min_skip=MIN_SKIP):
    """The tone window: nwin samples from r + skip, r the first sample after READY rises."""
    _, w, fs = window_edges(table, nwin, skip, th, hold, min_skip)
    return w, fs


def window_edges(table, nwin, skip, th, hold, min_skip=MIN_SKIP):
    """The tone window's clock edges, its samples and fs."""
    if skip < min_skip:
        raise MeasureError("skip %d is below %d samples after READY (design review R8)" % (skip, min_skip))
    if nwin < 4:
        raise MeasureError("window of %d samples is too short" % nwin)
    edges, y, fs = sample(table, th, hold)
    t_ready = first_rise(table, "ready", th)
    after = np.nonzero(edges > t_ready)[0]
    if len(after) == 0:
        raise MeasureError("%s: no sample after READY" % table["_path"])
    start = int(after[0]) + skip
    if start + nwin > len(y):
        raise MeasureError("%s: too few samples: window needs %d from sample %d, record has %d" % (
            table["_path"], nwin, start, len(y)))
    return edges[start:start + nwin], y[start:start + nwin], fs


def coherent_bin(nwin, freq, fs):
    c = nwin * freq / fs
    m = int(round(c))
    if m < 1 or abs(c - m) > COHERENCE_TOL:
        raise MeasureError("window not coherent: %d samples hold %.6f periods of %g Hz at fs %.6g Hz" % (
            nwin, c, freq, fs))
    if 2 * m >= nwin:
        raise MeasureError("%g Hz is at or above half of fs %.6g Hz" % (freq, fs))
    return m


def amplitudes(w):
    n = len(w)
    a = 2 * np.abs(np.fft.rfft(w)) / n
    a[0] /= 2
    if n % 2 == 0:
        a[-1] /= 2
    return a


def harmonic_bins(m, nwin, hmax=9):
    bins = []
    for h in range(2, hmax + 1):
        b = (h * m) % nwin
        if b > nwin // 2:
            b = nwin - b
        if b not in (0, m) and b not in bins:
            bins.append(b)
    return bins


def tone(table, freq, amp, nwin=100, skip=MIN_SKIP, vdd=None, hold=3e-9, min_skip=MIN_SKIP):
    th = threshold(table, vdd)
    w, fs = window(table, nwin, skip, th, hold, min_skip)
    m = coherent_bin(nwin, freq, fs)
    a = amplitudes(w)
    fund = a[m]
    if fund <= 0:
        raise MeasureError("%s: no fundamental" % table["_path"])
    harm = sum(a[b] ** 2 for b in harmonic_bins(m, nwin))
    return {
        "gain_db": 20 * math.log10(fund / amp),
        "thd_db": 10 * math.log10(harm / fund ** 2) if harm > 0 else -math.inf,
        "offset_mv": 1e3 * float(np.mean(w)),
    }


# common-mode figures, columns averaged
COMMON_MODES = (
    ("vcm_mv",     ("vcm",)),
    ("cm_sec1_mv", ("xdut.xp",  "xdut.xn")),
    ("cm_bq1_mv",  ("xdut.v1p", "xdut.v1n")),
    ("cm_bq2_mv",  ("outp",     "outn")),
)


def common_modes(table, nwin=100, skip=MIN_SKIP, vdd=None, hold=3e-9, min_skip=MIN_SKIP):
    """Mean common modes about v(vdda)/2 over the tone window's sampling instants, mV."""
    th = threshold(table, vdd)
    edges, _, _ = window_edges(table, nwin, skip, th, hold, min_skip)
    t = table["time"]
    at = edges + hold
    half = np.interp(at, t, column(table, "vdda")) / 2
    fig = {}
    for name, nodes in COMMON_MODES:
        level = sum(np.interp(at, t, column(table, n)) for n in nodes) / len(nodes)
        fig[name] = 1e3 * float(np.mean(level - half))
    return fig


RESPONSE_TONES = (200e3, 1e6, 3e6)
RESPONSE_NAMES = {1e6: "resp_1m_db", 3e6: "rej_3m_db"}


def response(table, amp, nwin=50, skip=MIN_SKIP, vdd=None, hold=3e-9, tones=RESPONSE_TONES,
             min_skip=MIN_SKIP):
    if tones[0] != 200e3 or len(tones) < 2 or any(f not in RESPONSE_NAMES for f in tones[1:]):
        raise MeasureError("tones %s: 200 kHz first, then 1 MHz and/or 3 MHz" % (tones,))
    th = threshold(table, vdd)
    w, fs = window(table, nwin, skip, th, hold, min_skip)
    bins = [coherent_bin(nwin, f, fs) for f in tones]
    if len(set(bins)) != len(bins):
        raise MeasureError("the tones share a bin in a window of %d samples" % nwin)
    a = amplitudes(w)
    ref = a[bins[0]]
    if ref <= 0:
        raise MeasureError("%s: no 200 kHz tone" % table["_path"])
    fig = {"gain_200k_db": 20 * math.log10(ref / amp)}
    for f, b in zip(tones[1:], bins[1:]):
        fig[RESPONSE_NAMES[f]] = 20 * math.log10(a[b] / ref)
    return fig


def wakeup(table, tol=0.01, vdd=None, hold=3e-9, vdc=None):
    th = threshold(table, vdd)
    edges, y, _ = sample(table, th, hold)
    t_en = first_rise(table, "en", th)
    keep = edges > t_en
    edges, y = edges[keep], y[keep]
    if len(y) < 2 * SETTLE_TAIL:
        raise MeasureError("%s: too few samples after EN (%d)" % (table["_path"], len(y)))
    ys = float(np.mean(y[-SETTLE_TAIL:]))
    if abs(ys) < MIN_SETTLED:
        raise MeasureError("%s: settled value %.3g V is about zero" % (table["_path"], ys))
    outside = np.nonzero(np.abs(y - ys) > tol * abs(ys))[0]
    k = int(outside[-1]) + 1 if len(outside) else 0
    if k > len(y) - SETTLE_TAIL:
        raise MeasureError("%s: record ends before the output settles within %g" % (table["_path"], tol))
    fig = {"t_wake_us": (edges[k] - t_en) * 1e6}
    if vdc is not None:
        if vdc == 0:
            raise MeasureError("--vdc must not be zero")
        fig["gain_dc"] = ys / vdc
    return fig


def check_log(base=None):
    """Refuse a run whose log shows a second kazeli_biquad ignored by ngspice."""
    base = base if base is not None else os.environ.get("SIGNOFF_DIR")
    if not base:
        return
    path = os.path.join(base, "run.log")
    if not os.path.exists(path):
        return
    with open(path, errors="replace") as f:
        for ln in f:
            if "redefinition" in ln.lower() and re.search(r"\bkazeli_biquad\b", ln.lower()):
                raise MeasureError("%s: %s: a second kazeli_biquad was defined; the core simulated "
                                   "may not be the one configured" % (path, ln.strip()))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="measure.py", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--vdd", type=float, help="supply; threshold vdd/2 (default: max v(clk)/2)")
    common.add_argument("--hold", type=float, default=3e-9, help="held sample: delay after CLK rises, s")
    common.add_argument("--track-end", type=float, help="filter's own sample: time before CLK rises, s")
    p = sub.add_parser("tone", parents=[common])
    p.add_argument("file")
    p.add_argument("--freq", type=float, required=True)
    p.add_argument("--amp", type=float, required=True, help="differential input peak, V")
    p.add_argument("--nwin", type=int, default=100)
    p.add_argument("--skip", type=int, default=MIN_SKIP)
    p = sub.add_parser("response", parents=[common])
    p.add_argument("file")
    p.add_argument("--amp", type=float, required=True, help="differential input peak of each tone, V")
    p.add_argument("--tones", default="200e3,1e6,3e6", help="200 kHz first, then 1 MHz and/or 3 MHz")
    p.add_argument("--nwin", type=int, default=50)
    p.add_argument("--skip", type=int, default=MIN_SKIP)
    p = sub.add_parser("wakeup", parents=[common])
    p.add_argument("file")
    p.add_argument("--tol", type=float, default=0.01)
    p.add_argument("--vdc", type=float, help="differential DC input, V: prints gain_dc")
    a = ap.parse_args(argv)
    try:
        if a.hold <= 0:
            raise MeasureError("--hold must be positive: the held sample follows CLK rising")
        if a.track_end is not None and a.track_end <= 0:
            raise MeasureError("--track-end must be positive: the track ends before CLK rises")
        at = -a.track_end if a.track_end is not None else a.hold
        check_log()
        if a.cmd == "tone":
            if a.amp <= 0:
                raise MeasureError("--amp must be positive")
            tb = read_table(a.file)
            fig = tone(tb, a.freq, a.amp, a.nwin, a.skip, a.vdd, at)
            if a.track_end is not None:
                fig["thd_adc_db"] = tone(tb, a.freq, a.amp, a.nwin, a.skip, a.vdd, a.hold)["thd_db"]
            fig.update(common_modes(tb, a.nwin, a.skip, a.vdd, at))
        elif a.cmd == "response":
            if a.amp <= 0:
                raise MeasureError("--amp must be positive")
            try:
                tones = tuple(float(f) for f in a.tones.split(","))
            except ValueError:
                raise MeasureError("--tones %r is not a list of frequencies" % a.tones)
            fig = response(read_table(a.file), a.amp, a.nwin, a.skip, a.vdd, at, tones)
        else:
            fig = wakeup(read_table(a.file), a.tol, a.vdd, at, a.vdc)
    except MeasureError as e:
        print("measure.py: error: %s" % e, file=sys.stderr)
        return 2
    for k, v in fig.items():
        if not math.isfinite(v):
            print("measure.py: error: %s is not finite" % k, file=sys.stderr)
            return 2
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
