# ==============================================================================================
# __main__.py            model figures from a parameter file
# ==============================================================================================
"""python3 -m model PARAMS.json: the model's figures as name = number lines.

Exit status 2 for a missing or garbled parameter file or netlist, 1 for a model that gives
no answer (no 1% THD level, an unstable linear part).
"""
import sys

from . import dr, noise
from .filter import ROLES, ModelError
from .netlist import NetlistError
from .params import ParameterError, build_model, read_parameters

REFERENCE_VPPD = 1.0


def figures(params):
    model = build_model(params)
    out = dict(model.figures())

    estimate = noise.estimate(model, params.temp_c, params.ota_noise_v2)
    level, tone = dr.one_percent_level(model)
    out["dr_db"] = dr.dynamic_range_db(tone["output_peak"], estimate["total"])
    out["thd_1pct_vppd"] = level

    out["noise_uvrms"] = noise.rms_uv(estimate["total"])
    out["noise_ktc_uvrms"] = noise.rms_uv(estimate["ktc"])
    out["noise_ota_uvrms"] = noise.rms_uv(estimate["ota"])
    for name, variance in estimate["components"].items():
        out[f"noise_{name}_uvrms"] = noise.rms_uv(variance)

    out["thd_db"] = dr.thd_db(model, REFERENCE_VPPD)
    alone, total = dr.contributors(model, REFERENCE_VPPD)
    out["thd_sum_db"] = total
    for role in ROLES:
        out[f"thd_{role}_db"] = alone[role]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    try:
        params = read_parameters(argv[0])
        out = figures(params)
    except (ParameterError, NetlistError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    except ModelError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    print(f"model of corner {params.corner} at {params.temp_c:g} C; "
          "the noise figures are an estimate (kT/C and OTA noise folded in the 1 MHz band)")
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
