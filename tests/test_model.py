# ==============================================================================================
# test_model.py          tests of the Kazeli filter model
# ==============================================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
from model import dr, netlist, noise, params  # noqa: E402
from model.filter import (P1E_FALL_S, P2E_FALL_S, ROLES, SAMPLE_PERIOD_S, Curve,  # noqa: E402
                          Filter, ModelError, output_index)

EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_tt_example.json")
SPICE_FILES = ("kazeli_top.spice", "kazeli_sec1.spice", "kazeli_biquad.spice",
               "kazeli_biquad_sc.spice", "kazeli_caps.spice")

# ==============================================================================================
# Nominal figures of the quantized filter
# ==============================================================================================

#                   figure                 nominal   tolerance
NOMINAL = {"resp_5m_biquad_db": (-24.4,    0.05),
           "resp_1m_db":        (-2.44,    0.01),
           "gain_200k_db":      (0.018,    0.001),
           "rej_3m_db":         (-30.6,    0.05)}
STEP_SAMPLES   = (0.0, 0.058, 0.234, 0.489)
STEP_TOLERANCE = 0.001
STEP_LENGTH    = 200
STEP_BOUND     = 1.2           # the nominal overshoot is 9.4%


def checks(circuit):
    """Each nominal check of the ideal model on a circuit: name -> passed."""
    model = Filter(circuit)
    figures = model.figures()
    out = {name: abs(figures[name] - value) <= tol for name, (value, tol) in NOMINAL.items()}
    y = model.step(STEP_LENGTH)
    for k, value in enumerate(STEP_SAMPLES):
        out[f"step_{k}"] = abs(y[k] - value) <= STEP_TOLERANCE
    out["step_final"] = abs(y[-1] - 1.0) <= STEP_TOLERANCE
    out["step_bounded"] = bool(np.all(np.isfinite(y)) and np.max(np.abs(y)) <= STEP_BOUND)
    return out


def test_nominal_passes_every_check():
    result = checks(netlist.read_filter())
    assert all(result.values()), result


def test_step_samples_with_their_sign():
    y = Filter(netlist.read_filter()).step(STEP_LENGTH)
    assert y[:4] == pytest.approx(STEP_SAMPLES, abs=STEP_TOLERANCE)
    assert y[-1] == pytest.approx(1.0, abs=STEP_TOLERANCE)
    assert np.max(np.abs(y)) <= STEP_BOUND


def test_units_from_the_netlist():
    table = netlist.read_filter().table()
    expected = {("sec1", "CI"): 8, ("sec1", "K1"): 4, ("sec1", "K2"): 8, ("sec1", "K3"): 8,
                ("bq1", "CI1"): 8, ("bq1", "K1"): 6, ("bq1", "K4"): 6, ("bq2", "CI2"): 8,
                ("bq2", "K3"): 1, ("bq2", "K5"): 6, ("bq2", "K6"): 7}
    for (ota, name), units in expected.items():
        for side in "ab":
            assert table[(ota, name, side)] == units
    assert len(table) == 2 * len(expected)


# ==============================================================================================
# Branch faults: each must fail at least one check above
# ==============================================================================================
# A swap exchanges the P1E and P2E switches of a branch's top plate on both sides; a doubled
# unit adds one unit beside the branch's side-a array. Both edit a copy of the netlists.

#        case                 file                     edit      instance  ota    branch  miss
CASES = [("swap_sec1_k2",     "kazeli_sec1.spice",     "swap",   "2",      "sec1", "K2",   None),
         ("swap_sec1_k3",     "kazeli_sec1.spice",     "swap",   "3",      "sec1", "K3",   None),
         ("swap_bq_k1",       "kazeli_biquad_sc.spice", "swap",  "1",      "bq1",  "K1",   None),
         ("swap_bq_k3",       "kazeli_biquad_sc.spice", "swap",  "3",      "bq2",  "K3",   None),
         ("swap_bq_k4",       "kazeli_biquad_sc.spice", "swap",  "4",      "bq1",  "K4",   None),
         ("swap_bq_k5",       "kazeli_biquad_sc.spice", "swap",  "5",      "bq2",  "K5",   None),
         ("swap_bq_k6",       "kazeli_biquad_sc.spice", "swap",  "6",      "bq2",  "K6",   None),
         ("double_sec1_ci",   "kazeli_sec1.spice",     "double", "XCIA",   "sec1", "CI",   None),
         ("double_sec1_k1",   "kazeli_sec1.spice",     "double", "XK1A",   "sec1", "K1",   None),
         ("double_sec1_k2",   "kazeli_sec1.spice",     "double", "XK2A",   "sec1", "K2",   None),
         ("double_sec1_k3",   "kazeli_sec1.spice",     "double", "XK3A",   "sec1", "K3",   None),
         ("double_bq_k1",     "kazeli_biquad_sc.spice", "double", "XK1A",  "bq1",  "K1",   None),
         ("double_bq_k3",     "kazeli_biquad_sc.spice", "double", "XK3A",  "bq2",  "K3",   None),
         ("double_bq_k4",     "kazeli_biquad_sc.spice", "double", "XK4A",  "bq1",  "K4",   None),
         ("double_bq_k5",     "kazeli_biquad_sc.spice", "double", "XK5A",  "bq2",  "K5",   None),
         ("double_bq_k6",     "kazeli_biquad_sc.spice", "double", "XK6A",  "bq2",  "K6",   None),
         ("double_bq_ci1",    "kazeli_biquad_sc.spice", "double", "XCI1A", "bq1",  "CI1",  None),
         ("double_bq_ci2",    "kazeli_biquad_sc.spice", "double", "XCI2A", "bq2",  "CI2",  None)]

UNIT_LINE = {"kazeli_sec1.spice": "VSS kazeli_sec1_cu", "kazeli_biquad_sc.spice": "kazeli_cu"}


def swap_phases(text, number):
    def exchange(match):
        return (match.group(0).replace("P1E P1EB", "@").replace("P2E P2EB", "P1E P1EB")
                .replace("@", "P2E P2EB"))
    text, count = re.subn(rf"^XS{number}[AB][34] .*$", exchange, text, flags=re.M)
    assert count == 4
    return text


def double_unit(text, instance, unit):
    match = re.search(rf"^{instance}\s+(\S+)\s+(\S+).*$", text, flags=re.M)
    assert match
    extra = f"\nXEXTRA {match.group(1)} {match.group(2)} {unit}"
    return text[:match.end()] + extra + text[match.end():]


def faulty_copy(folder, name, edit, instance):
    for spice in SPICE_FILES:
        shutil.copy(os.path.join(netlist.SPICE_DIR, spice), folder)
    path = os.path.join(folder, name)
    with open(path) as f:
        text = f.read()
    if edit == "swap":
        text = swap_phases(text, instance)
    else:
        text = double_unit(text, instance, UNIT_LINE[name])
    with open(path, "w") as f:
        f.write(text)
    return netlist.read_filter(folder)


def branch(circuit, ota, name, side="a"):
    found = [b for b in circuit.branches if (b.ota, b.name, b.side) == (ota, name, side)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize(
    "case, name, edit, instance, ota, branch_name",
    [pytest.param(*c[:6], marks=() if c[6] is None else pytest.mark.xfail(reason=c[6],
                                                                           strict=True),
                  id=c[0]) for c in CASES])
def test_fault_is_caught(tmp_path, case, name, edit, instance, ota, branch_name):
    circuit = faulty_copy(str(tmp_path), name, edit, instance)
    nominal = netlist.read_filter()

    # the edit reaches the model
    before = branch(nominal, ota, branch_name)
    after = branch(circuit, ota, branch_name)
    if edit == "swap":
        assert after.top_phases != before.top_phases
    else:
        assert after.units == before.units + 1

    failed = [check for check, passed in checks(circuit).items() if not passed]
    assert failed, f"{case} passes every check"


# ==============================================================================================
# Lag of the first-order section (design review R12)
# ==============================================================================================
# Recorded with T = 2.0 ns: +0.10 dB at 1 MHz and +1.26 dB at 3 MHz relative to 200 kHz, given
# to two decimals, so the test allows the rounding, 0.005 dB. The model gives +0.1023 and
# +1.2571 dB.

def test_lag_lifts_the_transition_band():
    circuit = netlist.read_filter()
    ideal = Filter(circuit).figures()
    lagged = Filter(circuit, lag_s=2.0e-9).figures()
    assert lagged["resp_1m_db"] - ideal["resp_1m_db"] == pytest.approx(0.10, abs=0.005)
    assert lagged["rej_3m_db"] - ideal["rej_3m_db"] == pytest.approx(1.26, abs=0.005)
    assert lagged["resp_5m_biquad_db"] == ideal["resp_5m_biquad_db"]


@pytest.mark.parametrize("freq", [200e3, 1e6, 3e6])
def test_time_domain_matches_the_response(freq):
    model = Filter(netlist.read_filter(), lag_s=2.0e-9, settle={("bq2", 2): 0.01},
                   inject_gain=0.002, cpar_f={"bq1": 30e-15})
    tone = model.tone(0.5, freq, skip=60, window=50, nonlinear=())
    expected = 20 * math.log10(abs(model.response([freq])[0]))
    assert tone["gain_db"] == pytest.approx(expected, abs=1e-3)


# ==============================================================================================
# Noise
# ==============================================================================================

KT = noise.K_BOLTZMANN * 300.15


def test_rc_sampler_gives_kt_over_c():
    # About 6% of an RC's noise lies beyond ten times its bandwidth: (2/pi) atan(10) = 0.9365.
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.linspace(0.0, 10 * corner, 20001)
    psd = 4 * KT * resistance / (1 + (freq / corner) ** 2)
    ratio = noise.sampled_variance(freq, psd) / (KT / capacitance)
    assert ratio == pytest.approx(2 / math.pi * math.atan(10), rel=1e-4)
    assert 0.92 < ratio < 1.0


def test_white_sequence_fills_its_band_fraction():
    variance = KT / 200e-15
    fraction = 1e6 / 5e6
    assert noise.in_band(variance, lambda f: np.ones_like(f)) == pytest.approx(
        fraction * variance, rel=1e-9)

    # a seeded white sequence, its periodogram summed over 0 to 1 MHz
    count = 1 << 16
    sequence = np.random.default_rng(7).normal(0.0, math.sqrt(variance), count)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 / count ** 2
    spectrum[1:-1] *= 2
    band = int(count * 1e6 / 10e6)
    assert np.sum(spectrum[:band]) == pytest.approx(fraction * variance, rel=0.03)


def test_ktc_of_the_quantized_filter():
    # 113 uVrms differential at 27 C with a 200 fF unit, as the plan estimates
    estimate = noise.estimate(Filter(netlist.read_filter()), 27.0)
    assert noise.rms_uv(estimate["ktc"]) == pytest.approx(113, abs=1)
    assert estimate["ota"] == 0


# ==============================================================================================
# Parameter file and command line
# ==============================================================================================

def example():
    with open(EXAMPLE) as f:
        return json.load(f)


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return str(path)


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("lag_s"),
    lambda d: d["ota"]["bq1"].pop("vin_v"),
    lambda d: d["cpar_f"].pop("bq2_vg"),
    lambda d: d["ota"]["sec1"]["noise_v2"].pop("p2"),
], ids=["lag_s", "bq1_vin_v", "cpar_bq2", "noise_p2"])
def test_reader_fails_on_a_missing_key(tmp_path, edit):
    data = example()
    edit(data)
    with pytest.raises(params.ParameterError):
        params.read_parameters(write(tmp_path, data))


@pytest.mark.parametrize("edit", [
    lambda d: d.update(cu_f="2e-13"),
    lambda d: d.update(temp_c=True),
    lambda d: d["settle"].update(bq1_p3=0.0),
    lambda d: d["ota"]["bq2"]["vin_v"].__setitem__(5, 1.0),
    lambda d: d["ota"]["sec1"]["vout_v"].pop(),
], ids=["string", "boolean", "unknown_key", "not_monotonic", "unequal_lists"])
def test_reader_fails_on_a_garbled_value(tmp_path, edit):
    data = example()
    edit(data)
    with pytest.raises(params.ParameterError):
        params.read_parameters(write(tmp_path, data))


def run_model(path):
    return subprocess.run([sys.executable, "-m", "model", path], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line_refuses_bad_files(tmp_path):
    assert run_model(str(tmp_path / "absent.json")).returncode == 2
    assert run_model(write(tmp_path, '{"corner": "tt", ')).returncode == 2
    data = example()
    data["netlist"] = "nowhere"
    assert run_model(write(tmp_path, data)).returncode == 2


def test_command_line_prints_every_figure():
    start = time.monotonic()
    result = run_model(EXAMPLE)
    elapsed = time.monotonic() - start
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    for name in ("dr_db", "thd_1pct_vppd", "noise_uvrms", "noise_ktc_uvrms", "noise_ota_uvrms",
                 "thd_sum_db", "thd_sec1_db", "thd_bq1_db", "thd_bq2_db", "resp_1m_db",
                 "rej_3m_db", "resp_5m_biquad_db"):
        assert math.isfinite(float(figures[name])), name
    assert "estimate" in result.stdout
    assert elapsed < 30


def test_netlist_entry_reaches_the_model(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    faulty_copy(str(folder), "kazeli_biquad_sc.spice", "double", "XK1A")
    data = example()
    data["netlist"] = "spice"
    circuit = params.build_model(params.read_parameters(write(tmp_path, data))).circuit
    assert circuit.units("bq1", "K1", "a") == 7


# ==============================================================================================
# OTA curves, 1% THD level and harmonic 3
# ==============================================================================================

GAIN = 10 ** (70 / 20)


def soft_limit(rail, points=81):
    """A tanh-like curve: vin = (vout / A0) / (1 - |vout / rail|^4)^(1/4)."""
    vout = np.linspace(-0.98 * rail, 0.98 * rail, points)
    return Curve(vout, vout / GAIN / (1 - np.abs(vout / rail) ** 4) ** 0.25)


def test_curve_sign_convention_is_free():
    vout = np.linspace(-1, 1, 21)
    rising = Curve(vout, vout / GAIN + 1e-4 * vout ** 3)
    falling = Curve(vout, -(vout / GAIN + 1e-4 * vout ** 3))
    for v in (-3e-4, 1e-5, 2e-4):
        assert rising(v) == falling(v)
    assert rising.gain == pytest.approx(GAIN, rel=0.01)


@pytest.mark.parametrize("rails", [(0.8, 1.0), (1.0, 0.8)], ids=["early_first", "late_first"])
def test_one_percent_level_follows_the_clipping(rails):
    circuit = netlist.read_filter()
    levels = []
    for rail in rails:
        curve = soft_limit(rail)
        model = Filter(circuit, curves={role: curve for role in ROLES})
        level, tone = dr.one_percent_level(model)
        assert tone["thd_db"] == pytest.approx(-40, abs=0.05)
        levels.append(level)
    assert (levels[0] < levels[1]) == (rails[0] < rails[1])


def test_no_curve_no_one_percent_level():
    with pytest.raises(ModelError):
        dr.one_percent_level(Filter(netlist.read_filter()))


CUBIC = 1.0e-4                 # V^-2: vin = vout / A0 + CUBIC vout^3


def analytic_harmonic_3(model, role, vppd, freq=200e3):
    """HD3 (dB) of a small cubic term in one OTA, to first order, from the linear maps.

    The cubic acts as a series input source CUBIC y^3 at the end of each phase, y that OTA's
    differential output there; its third-harmonic part, CUBIC Y^3 / 4, reaches the output
    through that source's transfer at 3 f.
    """
    i = ROLES.index(role)
    P1, Ep1, En1, _, _ = model.phase_map(1)
    maps = model.period_map()
    omega = 2 * math.pi * freq
    z = np.exp(1j * omega * SAMPLE_PERIOD_S)

    def phasor(t):
        rotation = np.exp(1j * omega * t)
        return np.array([rotation, 1j * omega * rotation, 0, 0])

    drive = (maps["Bp"] @ phasor(P2E_FALL_S - SAMPLE_PERIOD_S) + maps["B1"] @ phasor(P1E_FALL_S)
             + maps["B2"] @ phasor(P2E_FALL_S))
    end_p2 = np.linalg.solve(np.eye(len(drive)) - maps["A"] / z, drive)
    end_p1 = (P1 @ end_p2 / z + Ep1 @ phasor(P2E_FALL_S - SAMPLE_PERIOD_S)
              + En1 @ phasor(P1E_FALL_S))
    amplitude = vppd / 2
    p, n = output_index(i, "p"), output_index(i, "n")
    third = 0
    for phase, state in ((1, end_p1), (2, end_p2)):
        y = amplitude * (state[p] - state[n])
        transfer = model.noise_transfer(3 * freq, maps["vnoise"][phase][:, i])[0]
        third += transfer * CUBIC * y ** 3 / 4
    fundamental = amplitude * abs(model.output_row @ end_p2)
    return 20 * math.log10(abs(third) / fundamental)


@pytest.mark.parametrize("role", ROLES)
def test_cubic_harmonic_3(role):
    vout = np.linspace(-1.5, 1.5, 601)
    curve = Curve(vout, vout / GAIN + CUBIC * vout ** 3)
    model = Filter(netlist.read_filter(), curves={r: curve for r in ROLES}, lag_s=2.0e-9)
    simulated = model.tone(1.0, nonlinear=(role,))["thd_db"]
    assert simulated == pytest.approx(analytic_harmonic_3(model, role, 1.0), abs=0.5)
