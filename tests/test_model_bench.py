# ==============================================================================================
# test_model_bench.py    tests of the model bench's measurement code
# ==============================================================================================
import math
import os
import stat
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import bench  # noqa: E402
from bench import BenchError  # noqa: E402

NS = 1e-9


def write_table(path, names, columns):
    rows = zip(*columns)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        f.writelines(" ".join(f"{x:.12e}" for x in r) + "\n" for r in rows)
    return str(path)


# ==============================================================================================
# Tables
# ==============================================================================================

def test_table_picks_columns_by_name(tmp_path):
    path = write_table(tmp_path / "t.dat", ("time", "vi", "vo"), ([0, 1, 2], [5, 6, 7], [9, 8, 7]))
    assert bench.table(path, ("vo", "time")) == [[9, 8, 7], [0, 1, 2]]
    assert bench.table(path, ("time", "vo")) == [[0, 1, 2], [9, 8, 7]]


@pytest.mark.parametrize("text", [
    "time vo\n0 1\n1 2\n",            # no column vi
    "time vi\n0 1\n1 2 3\n",          # ragged
    "time vi\n0 1\n1 x\n",            # garbled number
    "time vi\n",                      # header only
    None,                             # no file
])
def test_table_refuses_bad_input(tmp_path, text):
    path = tmp_path / "t.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        bench.table(str(path), ("time", "vi"))


# ==============================================================================================
# Extracted capacitances
# ==============================================================================================

NETLIST = """\
* extracted cells
.subckt kazeli_ota A B VDDA VSS
C0 G1A V1P 1e-12
.ends kazeli_ota
.SUBCKT KAZELI_BIQUAD XP XN YP YN V1P V1N VDDA VSS
Cw0 G1A V1P 2e-15
cw1 g1a vss 3e-15
C2 V1P G1A 0.5e-15
Cw3 G1B V1N 4e-15
CW4 G1B VSS 7e-15
Cw5 G1A G1A 1e-15
XOTA1 G1B G1A V1P V1N VDDA VSS kazeli_ota
.ENDS KAZELI_BIQUAD
C10 G1A VSS 1e-12
"""


@pytest.fixture
def caps(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return bench.extracted_caps(str(path))


def test_caps_inside_biquad_only(caps):
    assert caps[frozenset(("g1a", "v1p"))] == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert caps[frozenset(("g1a", "vss"))] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert len(caps) == 5


def test_on_net_skips_own_output_and_self(caps):
    assert bench.on_net(caps, "G1A") == pytest.approx(5.5e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "g1a", but=("V1P",)) == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "g1b", but=("v1n",)) == pytest.approx(7e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "vss") == pytest.approx(10e-15, rel=1e-9, abs=0)


def test_between_either_order(caps):
    assert bench.between(caps, "g1a", "v1p") == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert bench.between(caps, "V1P", "G1A") == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert bench.between(caps, "g1b", "v1n") == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert bench.between(caps, "g1a", "v1n") == 0.0


def test_no_biquad_gives_no_caps(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt kazeli_ota A B\nC0 A B 1e-15\n.ends\n")
    assert bench.extracted_caps(str(path)) == {}


@pytest.mark.parametrize("line", ["C3 G1A VSS", "C3 G1A VSS 2f", "C3 G1A VSS c=1e-15"])
def test_caps_refuse_unparsed_line(tmp_path, line):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt kazeli_biquad XP XN\n{line}\n.ends\n")
    with pytest.raises(BenchError):
        bench.extracted_caps(str(path))


def test_caps_read_continued_line(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt kazeli_biquad XP XN\nC3 G1A\n+ VSS 2e-15 $ wire\n.ends\n")
    assert bench.extracted_caps(str(path)) == {frozenset(("g1a", "vss")): 2e-15}


SPLIT = """.subckt kazeli_biquad XP XN V1P V1N G1A G1B I1A I1B S1P S1N VSS
C0 G1A VSS 3e-15
C1 I1A VSS 1e-15
C2 G1A I1A 0.03e-15
C3 I1A V1P 0.5e-15
C4 S1P VSS 6e-15
C5 S1P G1A 0.25e-15
C6 I1B VSS 2e-15
.ends
"""


def test_split_ports_joined(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SPLIT)
    caps = bench.extracted_caps(str(path))
    # gate side on its virtual ground, the gap capacitor across one net
    assert bench.on_net(caps, "g1a") == pytest.approx(4.75e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "g1a", but=("v1p",)) == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "g1b") == pytest.approx(2e-15, rel=1e-9, abs=0)
    # sense gate on its output
    assert bench.on_net(caps, "v1p", but=("g1a",)) == pytest.approx(6e-15, rel=1e-9, abs=0)
    assert bench.between(caps, "v1p", "g1a") == pytest.approx(0.75e-15, rel=1e-9, abs=0)
    assert bench.on_net(caps, "i1a") == 0.0


def test_caps_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.extracted_caps(str(tmp_path / "none.spice"))


# ==============================================================================================
# Swing curve
# ==============================================================================================

def dc_table(folder, vin, vout):
    write_table(folder / "ota_dc.dat", ("v-sweep", "vout_v", "vin_v"), (vin, vout, vin))
    return str(folder)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_swing_tanh_offset(tmp_path, offset):
    vin = np.round(np.arange(-200, 201) * 1e-3, 9)
    vout = 0.5 * np.tanh(50 * (vin - offset))
    out, inp, zero = bench.swing_curve(dc_table(tmp_path, vin[::-1], vout[::-1]))
    assert zero == pytest.approx(offset, abs=1e-12)
    assert max(abs(v + zero) for v in inp) < 0.15
    assert np.all(np.diff(out) > 0) and np.all(np.diff(inp) > 0)
    k = int(np.argmin(np.abs(out)))
    assert inp[k] == pytest.approx(0.0, abs=1e-12)
    assert np.interp(0.2, out, inp) == pytest.approx(math.atanh(0.4) / 50, rel=1e-3)


@pytest.mark.parametrize("offset, zero", [(0.3e-3, 0.0), (0.7e-3, 1e-3)])
def test_swing_picks_nearest_zero(tmp_path, offset, zero):
    vin = np.round(np.arange(-140, 141) * 1e-3, 9)
    _, _, found = bench.swing_curve(dc_table(tmp_path, vin, 10 * (vin - offset)))
    assert found == pytest.approx(zero, abs=1e-12)


def test_swing_drops_turnback_and_repeat(tmp_path):
    vin = list(np.round(np.arange(-100, 101) * 1e-3, 9)) + [0.0095, 0.0102]
    vout = [5 * v for v in vin[:-2]] + [0.0505, 0.05 + 5e-7]
    out, inp, _ = bench.swing_curve(dc_table(tmp_path, vin, vout))
    assert len(out) == 201 and 0.0505 not in out and 0.05 + 5e-7 not in out
    assert np.all(np.diff(out) > 0) and np.all(np.diff(inp) > 0)


def test_swing_refuses_too_few_points(tmp_path):
    vin = np.concatenate([np.arange(-9, 10) * 1e-3, [0.15, 0.2, -0.2]])
    with pytest.raises(BenchError):
        bench.swing_curve(dc_table(tmp_path, vin, 10 * vin))


def test_swing_refuses_missing_column(tmp_path):
    write_table(tmp_path / "ota_dc.dat", ("vout_v", "vin"), ([0.0] * 30, [0.0] * 30))
    with pytest.raises(BenchError):
        bench.swing_curve(str(tmp_path))


# ==============================================================================================
# Step residual
# ==============================================================================================

def step_table(folder, tau, start=0.9, final=0.905, overshoot=False, t_end=80 * NS, ring=False):
    t = np.arange(0, t_end + 1e-15, 0.01 * NS)
    x = np.clip(t - bench.STEP_AT, 0, None)
    shape = np.exp(-x / tau) * (np.cos(2 * np.pi * x / (4 * NS)) if ring else 1.0)
    if overshoot:
        shape = np.where(t < bench.STEP_AT, 1.0, -0.5 * shape)
    vo = final - (final - start) * shape
    write_table(folder / "step.dat", ("time", "vi", "vo"), (t, np.zeros_like(t), vo))
    return str(folder)


@pytest.mark.parametrize("tau", [0.5 * NS, 1 * NS, 2 * NS])
@pytest.mark.parametrize("start, final", [(0.9, 0.905), (0.905, 0.9)])
def test_step_tau_and_residual(tmp_path, tau, start, final):
    residual, found = bench.step_residual(step_table(tmp_path, tau, start, final), 5 * NS)
    assert found == pytest.approx(tau, rel=1e-2)
    assert residual == pytest.approx(math.exp(-5 * NS / tau), rel=1e-2)


def test_step_overshoot_is_negative(tmp_path):
    residual, found = bench.step_residual(step_table(tmp_path, 1 * NS, overshoot=True), 5 * NS)
    assert residual == pytest.approx(-0.5 * math.exp(-5), rel=1e-2)
    assert found == pytest.approx(1 * NS, rel=1e-2)


@pytest.mark.parametrize("kwargs", [
    dict(tau=20 * NS),                          # never settles to 1e-4
    dict(tau=1e9, ring=True),                   # rings for ever
    dict(tau=1 * NS, t_end=50 * NS),            # run too short
    dict(tau=1 * NS, final=0.9),                # no step
])
def test_step_refuses(tmp_path, kwargs):
    with pytest.raises(BenchError):
        bench.step_residual(step_table(tmp_path, **kwargs), 5 * NS)


# ==============================================================================================
# Runs through a stand-in ngspice
# ==============================================================================================

STAND_IN = """#!/bin/sh
[ "$1 $2 $3 $4" = "-b -o run.log run.sp" ] || exit 9
[ -n "$FAKE_LOG" ] && printf '%s\\n' "$FAKE_LOG" > run.log
exit "$FAKE_STATUS"
"""
FIGURES = "Circuit: model bench\ncu_f = 1.5e-15\nq0_fc = -0.25\nnot a figure = 1\ndqdv_fc_per_v = 0.03"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(STAND_IN)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("FAKE_LOG", FIGURES)
    monkeypatch.setenv("FAKE_STATUS", "0")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(bench, "ROOT", ROOT)
    monkeypatch.setattr(bench, "HERE", os.path.join(ROOT, "benches", "model"))
    return monkeypatch


def test_spice_reads_figures_and_writes_deck(stand_in, tmp_path):
    fig, folder = bench.spice("switch", {"vstep": 0.005}, expect=("cu_f", "q0_fc"), run_name="sw2")
    assert fig == {"cu_f": 1.5e-15, "q0_fc": -0.25, "dqdv_fc_per_v": 0.03}
    assert folder == str(tmp_path / "run" / "sw2")
    deck = open(os.path.join(folder, "run.sp")).read().split("\n")
    assert deck[:4] == ["Kazeli model bench: switch", ".include /corner/header.spice",
                        ".include /corner/cells.spice", ".param vstep=0.005"]
    assert f".include {ROOT}/spice/kazeli_top.spice" in deck
    assert not any("$ROOT" in ln for ln in deck)
    with open(os.path.join(ROOT, "benches", "model", "switch.sp")) as f:
        assert f.readline().strip() not in deck


@pytest.mark.parametrize("log, status", [
    (FIGURES + "\nError: unknown subckt kazeli_ota", "0"),
    (FIGURES + "\nERROR: no such vector", "0"),
    (FIGURES + "\ndoAnalyses: TRAN:  Timestep too small; aborted", "0"),
    (FIGURES + "\nngspice: fatal error in matrix", "0"),
    ("cu_f = 1.5x-15", "0"),
    (FIGURES, "1"),
    ("", "0"),                                  # no log written
    ("cu_f = nan\nq0_fc = 1", "0"),             # figure not finite
    ("cu_f = 1e-15", "0"),                      # q0_fc missing
])
def test_spice_refuses(stand_in, log, status):
    stand_in.setenv("FAKE_LOG", log)
    stand_in.setenv("FAKE_STATUS", status)
    with pytest.raises(BenchError):
        bench.spice("switch", expect=("cu_f", "q0_fc"))


def test_spice_needs_signoff_env(stand_in):
    stand_in.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError):
        bench.spice("switch")

