# ==============================================================================================
# dr.py                  THD level, contributors and dynamic range
# ==============================================================================================
"""Large-signal figures of the model: the 1% THD level of the 200 kHz tone, each OTA's THD
alone, THD against amplitude, and the dynamic range against the noise estimate."""
import math

from .filter import ROLES, ModelError

TONE_HZ       = 200e3
ONE_PERCENT   = -40.0        # dB
LEVEL_RTOL    = 1e-4         # relative width of the final bracket
STEP_FACTOR   = 1.25
MAX_STEPS     = 30


def thd_db(model, vppd, nonlinear=ROLES, freq=TONE_HZ):
    return model.tone(vppd, freq, nonlinear=nonlinear)["thd_db"]


def one_percent_level(model, nonlinear=ROLES, start_vppd=1.0, freq=TONE_HZ):
    """Input amplitude (V peak to peak, differential) at which THD reaches -40 dB, and the
    tone there, by bisection on a bracket of one amplitude below and one at or above it."""
    lo = hi = start_vppd
    below = thd_db(model, start_vppd, nonlinear, freq) < ONE_PERCENT
    for _ in range(MAX_STEPS):
        if below:
            hi *= STEP_FACTOR
            if thd_db(model, hi, nonlinear, freq) >= ONE_PERCENT:
                break
            lo = hi
        else:
            lo /= STEP_FACTOR
            if thd_db(model, lo, nonlinear, freq) < ONE_PERCENT:
                break
            hi = lo
    else:
        raise ModelError("no amplitude between "
                         f"{start_vppd / STEP_FACTOR ** MAX_STEPS:.3g} and "
                         f"{start_vppd * STEP_FACTOR ** MAX_STEPS:.3g} Vppd crosses 1% THD")

    while hi / lo - 1 > LEVEL_RTOL:
        mid = math.sqrt(lo * hi)
        if thd_db(model, mid, nonlinear, freq) < ONE_PERCENT:
            lo = mid
        else:
            hi = mid
    level = math.sqrt(lo * hi)
    return level, model.tone(level, freq, nonlinear=nonlinear)


def contributors(model, vppd=1.0, freq=TONE_HZ):
    """THD of each OTA's curve alone (the others at their small-signal gain), and the sum
    of their amplitudes."""
    alone = {role: thd_db(model, vppd, (role,), freq) for role in ROLES}
    amplitude = sum(10 ** (v / 20) for v in alone.values() if v > -math.inf)
    total = 20 * math.log10(amplitude) if amplitude > 0 else -math.inf
    return alone, total


def thd_curve(model, amplitudes_vppd, nonlinear=ROLES, freq=TONE_HZ):
    """(amplitude, THD dB) pairs, for the datasheet's plot."""
    return [(a, thd_db(model, a, nonlinear, freq)) for a in amplitudes_vppd]


def dynamic_range_db(output_peak_v, noise_v2):
    """Signal rms at the 1% THD level over the noise rms in the band."""
    if noise_v2 <= 0:
        raise ModelError("no noise to set a dynamic range against")
    return 20 * math.log10(output_peak_v / math.sqrt(2) / math.sqrt(noise_v2))
