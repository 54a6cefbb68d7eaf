# ==============================================================================================
# noise.py               output noise estimate, kT/C and OTA, in band
# ==============================================================================================
"""An estimate of the filter's output noise in the 1 MHz band, differential rms.

kT/C: every switched capacitor leaves a charge of variance kT C each time one of its plates is
released, once as each phase ends, on each side. The charge sampled with the plate on VCM
arrives on the virtual ground in the next phase; the charge that leaves with the plate at the
end of its transfer phase leaves its complement behind. Either way it enters the charge
balance of its virtual ground at the start of the next phase, a white sequence of one sample
a period, shaped by its noise transfer function to the output.

OTA: each OTA's output noise variance in each held state (V^2 differential, from .noise
integrated to at least ten times the loop bandwidth, where a sampled source folds all of it
into 0..fs/2) becomes a white sequence at that OTA's output at the end of that phase: a series
input source scaled so that its direct effect on the output has that variance.

Output variance in band = sum over sources of var (2 / fs) integral over 0..f_band |NTF|^2 df.
It is an estimate: the sources are taken as independent and white, the switches' own noise
bandwidth and the OTA noise during the transfer are not resolved in time.
"""
import math

import numpy as np

from .filter import ROLES, SAMPLE_RATE_HZ, output_index

K_BOLTZMANN   = 1.380649e-23
BAND_HZ       = 1e6
GRID_POINTS   = 2001


def sampled_variance(freq_hz, psd_v2_hz):
    """Variance of a sampled signal from its one-sided PSD: all of it folds into 0..fs/2."""
    freq = np.asarray(freq_hz, dtype=float)
    psd = np.asarray(psd_v2_hz, dtype=float)
    if freq.shape != psd.shape or freq.ndim != 1 or len(freq) < 2:
        raise ValueError("frequencies and PSD must be equal lists of at least two numbers")
    if np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise ValueError("frequencies must rise and the PSD must not be negative")
    return float(np.trapezoid(psd, freq))


def in_band(variance, ntf_of, band_hz=BAND_HZ, fs=SAMPLE_RATE_HZ, points=GRID_POINTS):
    """Output variance in 0..band of a white sampled source through ntf_of(freqs)."""
    freqs = np.linspace(0.0, band_hz, points)
    gain = np.abs(ntf_of(freqs)) ** 2
    return variance * 2.0 / fs * float(np.trapezoid(gain, freqs))


def estimate(model, temp_c, ota_noise_v2=None, band_hz=BAND_HZ):
    """Components of the in-band output noise (V^2), by name, and their total.

    Names: ktc_<ota>_<branch> for each switched branch (both sides, both phases) and
    ota_<ota> (both held states). ota_noise_v2: role -> {1: V^2, 2: V^2}.
    """
    if model.largest_pole() >= 1:
        raise ValueError("the filter's linear part is unstable: no noise estimate")
    kt = K_BOLTZMANN * (temp_c + 273.15)
    maps = model.period_map()
    components = {}

    # kT/C, in charge units of Cu volts
    for b in model.circuit.branches:
        if not b.switched:
            continue
        i = ROLES.index(b.ota)
        row = 2 * i + (0 if b.side == "a" else 1)
        variance = kt * b.units / model.cu_f
        name = f"ktc_{b.ota}_{b.name.lower()}"
        for phase in (1, 2):
            column = maps["charge"][phase][:, row]
            components[name] = components.get(name, 0.0) + in_band(
                variance, lambda f, c=column: model.noise_transfer(f, c), band_hz)

    # OTA noise at each output as each phase ends
    for i, role in enumerate(ROLES):
        total = 0.0
        for phase in (1, 2):
            output_v2 = (ota_noise_v2 or {}).get(role, {}).get(phase, 0.0)
            if not output_v2:
                continue
            direct = maps["direct"][phase]
            gain = direct[output_index(i, "p"), i] - direct[output_index(i, "n"), i]
            column = maps["vnoise"][phase][:, i]
            total += in_band(output_v2 / gain ** 2,
                             lambda f, c=column: model.noise_transfer(f, c), band_hz)
        components[f"ota_{role}"] = total

    ktc = sum(v for k, v in components.items() if k.startswith("ktc_"))
    ota = sum(v for k, v in components.items() if k.startswith("ota_"))
    return {"components": components, "ktc": ktc, "ota": ota, "total": ktc + ota}


def rms_uv(variance):
    return 1e6 * math.sqrt(variance)
