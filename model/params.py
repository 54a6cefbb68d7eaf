# ==============================================================================================
# params.py              the model's parameter file, read and checked
# ==============================================================================================
"""The parameter file of the model (JSON, SI units).

Every key below is required but "netlist" (a folder holding kazeli_top.spice and
kazeli_biquad.spice, relative to the parameter file; the project's spice/ by default),
"inject_offset_v" (0 by default) and "note". Any other key, a missing key, a value of the
wrong kind or a number that is not finite is an error.
"""
import json
import math
import os
from dataclasses import dataclass

from . import netlist
from .filter import ROLES, Curve, Filter

TOP_KEYS      = {"corner", "temp_c", "cu_f", "ota", "settle", "inject_gain", "lag_s", "cpar_f"}
OPTIONAL_KEYS = {"netlist", "inject_offset_v", "note"}
OTA_KEYS      = {"vout_v", "vin_v", "noise_v2"}
NOISE_KEYS    = {"p1": 1, "p2": 2}
CPAR_KEYS     = {f"{role}_vg": role for role in ROLES}
SETTLE_KEYS   = {f"{role}_p{phase}": (role, phase) for role in ROLES for phase in (1, 2)}


class ParameterError(Exception):
    """A parameter file that is missing, unreadable or incomplete."""


@dataclass
class Parameters:
    corner:          str
    temp_c:          float
    cu_f:            float
    curves:          dict          # role -> Curve
    ota_noise_v2:    dict          # role -> {phase: V^2}
    settle:          dict          # (role, phase) -> eps
    inject_gain:     float
    inject_offset_v: float
    lag_s:           float
    cpar_f:          dict          # role -> F
    netlist:         str
    path:            str


def number(value, where, positive=False, non_negative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {value!r} must be positive")
    if non_negative and value < 0:
        raise ParameterError(f"{where}: {value!r} must not be negative")
    return float(value)


def section(data, where, required, optional=()):
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: not an object")
    missing = sorted(set(required) - set(data))
    unknown = sorted(set(data) - set(required) - set(optional))
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")
    return data


def read_parameters(path):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as err:
        raise ParameterError(f"cannot read {path}: {err}") from None
    except json.JSONDecodeError as err:
        raise ParameterError(f"{path}: not JSON: {err}") from None
    section(data, path, TOP_KEYS, OPTIONAL_KEYS)

    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner: {corner!r} is not a name")

    curves = {}
    noise = {}
    section(data["ota"], "ota", ROLES)
    for role in ROLES:
        ota = section(data["ota"][role], f"ota.{role}", OTA_KEYS)
        for key in ("vout_v", "vin_v"):
            if not isinstance(ota[key], list):
                raise ParameterError(f"ota.{role}.{key}: not a list")
            for k, v in enumerate(ota[key]):
                number(v, f"ota.{role}.{key}[{k}]")
        try:
            curves[role] = Curve(ota["vout_v"], ota["vin_v"])
        except ValueError as err:
            raise ParameterError(f"ota.{role}: {err}") from None
        held = section(ota["noise_v2"], f"ota.{role}.noise_v2", NOISE_KEYS)
        noise[role] = {phase: number(held[key], f"ota.{role}.noise_v2.{key}", non_negative=True)
                       for key, phase in NOISE_KEYS.items()}

    settle = {}
    section(data["settle"], "settle", (), SETTLE_KEYS)
    for key, value in data["settle"].items():
        settle[SETTLE_KEYS[key]] = number(value, f"settle.{key}")

    section(data["cpar_f"], "cpar_f", CPAR_KEYS)
    cpar = {role: number(data["cpar_f"][key], f"cpar_f.{key}", non_negative=True)
            for key, role in CPAR_KEYS.items()}

    folder = data.get("netlist")
    if folder is None:
        folder = netlist.SPICE_DIR
    elif not isinstance(folder, str):
        raise ParameterError(f"netlist: {folder!r} is not a path")
    else:
        folder = os.path.join(os.path.dirname(os.path.abspath(path)), folder)
    note = data.get("note", "")
    if not isinstance(note, str):
        raise ParameterError("note: not text")

    return Parameters(
        corner=corner,
        temp_c=number(data["temp_c"], "temp_c"),
        cu_f=number(data["cu_f"], "cu_f", positive=True),
        curves=curves,
        ota_noise_v2=noise,
        settle=settle,
        inject_gain=number(data["inject_gain"], "inject_gain"),
        inject_offset_v=number(data.get("inject_offset_v", 0.0), "inject_offset_v"),
        lag_s=number(data["lag_s"], "lag_s"),
        cpar_f=cpar,
        netlist=folder,
        path=path)


def build_model(params):
    """The filter of a parameter file, on the branches of its netlist."""
    circuit = netlist.read_filter(params.netlist)
    return Filter(circuit, curves=params.curves, settle=params.settle,
                  inject_gain=params.inject_gain, inject_offset_v=params.inject_offset_v,
                  lag_s=params.lag_s, cpar_f=params.cpar_f, cu_f=params.cu_f)
