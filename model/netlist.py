# ==============================================================================================
# netlist.py             branches and unit counts from the hand-written netlists
# ==============================================================================================
"""Capacitor branches of the Kazeli filter, read from its SPICE netlists.

The top cell is flattened down to three primitives: the unit capacitor (one cap_mim_m3_1
instance, c0 then c1), the switch (kazeli_tg: A B P PB ...) and the OTA (kazeli_ota: VINP
VINN VOUTP VOUTN ...). Units are counted instance by instance and by area; the names of the
arrays are never read. A branch is every unit between the same two nets; its role, side and
phases follow from where its plates and switches connect:

    side a   the virtual ground on the OTA's VINN, integrating onto VOUTP; side b mirrors it
    top      the plate on the virtual ground: directly, or through a switch in phase 1 or 2
    bottom   the plate on its source: directly, or through a switch in phase 1 or 2
    source   the macro input (INP, INN) or an OTA output

The OTAs are named by what they connect to: sec1 reads the macro input, bq2 drives OUTP and
OUTN, bq1 is the third.

    python3 -m model.netlist [DIR]     prints units_<ota>_<branch>_<side> = count
"""
import os
import re
import sys
from dataclasses import dataclass, field

TOP_CELL   = "kazeli_top"
TOP_FILES  = ("kazeli_top.spice", "kazeli_biquad.spice")
SPICE_DIR  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")

UNIT       = "sky130_fd_pr__cap_mim_m3_1"
SWITCH     = "kazeli_tg"
OTA        = "kazeli_ota"
UNIT_SIDE  = 9.85            # um, W = L of one unit
MIM_BORDER = 0.15            # um added to W and L by the kit's area rule

PHASE_OF_GATE = {"p1": 1, "p1e": 1, "p2": 2, "p2e": 2}
VCM        = "vcm"
INPUTS     = {"inp": +1, "inn": -1}
OUTPUTS    = ("outp", "outn")
ROLES      = ("sec1", "bq1", "bq2")

# branch names by destination, source and whether the branch is switched
BRANCH_NAMES = {
    ("sec1", "input", False): "K1",
    ("sec1", "input", True):  "K2",
    ("sec1", "sec1",  True):  "K3",
    ("sec1", "sec1",  False): "CI",
    ("bq1",  "sec1",  True):  "K1",
    ("bq1",  "bq2",   True):  "K4",
    ("bq1",  "bq1",   False): "CI1",
    ("bq2",  "bq1",   True):  "K5",
    ("bq2",  "bq2",   True):  "K6",
    ("bq2",  "sec1",  True):  "K3",
    ("bq2",  "bq2",   False): "CI2",
}


class NetlistError(Exception):
    """A netlist that the model cannot read or does not recognise."""


# ==============================================================================================
# Reading
# ==============================================================================================

@dataclass
class Instance:
    name:   str
    nets:   list
    cell:   str
    params: dict


@dataclass
class Subckt:
    name:      str
    ports:     list
    instances: list = field(default_factory=list)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped, in lower case."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err}") from None
    lines = []
    for text in raw:
        text = re.split(r"\s[$;]", text, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation without a line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_subckts(path, subckts=None, seen=None):
    """Every .subckt of a file and of the files it includes, by name."""
    subckts = {} if subckts is None else subckts
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return subckts
    seen.add(path)

    current = None
    for line in logical_lines(path):
        words = line.split()
        key = words[0]
        if key in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            read_subckts(os.path.join(os.path.dirname(path), name), subckts, seen)
        elif key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = Subckt(words[1], ports)
            if current.name in subckts:
                raise NetlistError(f"{path}: second definition of {current.name}")
            subckts[current.name] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if not plain:
                raise NetlistError(f"{path}: instance without a cell: {line}")
            current.instances.append(Instance(key, plain[:-1], plain[-1], params))
    return subckts


# ==============================================================================================
# Flattening
# ==============================================================================================

@dataclass
class Flat:
    units:    list = field(default_factory=list)    # (c0, c1, units, path)
    switches: list = field(default_factory=list)    # (a, b, gate, path)
    otas:     list = field(default_factory=list)    # (vinp, vinn, voutp, voutn, path)


def unit_count(inst):
    """Units of one cap_mim_m3_1 instance, by area and multiplicity."""
    try:
        width = float(inst.params["w"])
        length = float(inst.params["l"])
        copies = float(inst.params.get("m", 1)) * float(inst.params.get("mf", 1))
    except (KeyError, ValueError):
        raise NetlistError(f"{inst.name}: unit capacitor without numeric W, L, m, MF") from None
    unit_area = (UNIT_SIDE + MIM_BORDER) ** 2
    return copies * (width + MIM_BORDER) * (length + MIM_BORDER) / unit_area


def flatten(subckts, cell, nets=None, path="", flat=None):
    flat = Flat() if flat is None else flat
    sub = subckts[cell]
    nets = {p: p for p in sub.ports} if nets is None else nets

    def net(name):
        if name == "0":
            return name
        return nets.get(name, f"{path}{name}")

    for inst in sub.instances:
        here = f"{path}{inst.name}"
        mapped = [net(n) for n in inst.nets]
        if inst.cell == UNIT:
            flat.units.append((mapped[0], mapped[1], unit_count(inst), here))
        elif inst.cell == SWITCH:
            flat.switches.append((mapped[0], mapped[1], mapped[2], here))
        elif inst.cell == OTA:
            flat.otas.append((*mapped[:4], here))
        elif inst.cell in subckts:
            child = subckts[inst.cell]
            if len(child.ports) != len(mapped):
                raise NetlistError(f"{here}: {len(mapped)} nets for {inst.cell} with "
                                   f"{len(child.ports)} ports")
            flatten(subckts, inst.cell, dict(zip(child.ports, mapped)), here + ".", flat)
        # cells defined elsewhere (sequencer, bias, clock generator, kit transistors) hold
        # no filter capacitor and are passed over
    return flat


# ==============================================================================================
# Branches
# ==============================================================================================

@dataclass
class Branch:
    ota:           str             # the integrator it charges: sec1, bq1, bq2
    name:          str             # CI, K1 ...
    side:          str             # a or b
    units:         float
    top_phases:    frozenset       # phases with the top plate on the virtual ground
    bottom_phases: frozenset       # phases with the bottom plate on its source (else VCM)
    source:        tuple           # ("input", +1 or -1) or ("ota", role, "p" or "n")
    switched:      bool
    nets:          tuple           # (top, bottom)


@dataclass
class Circuit:
    branches:   list
    otas:       dict               # role -> (vinp, vinn, voutp, voutn)
    out_sign:   int                # macro output = out_sign * (VOUTP - VOUTN) of bq2
    directory:  str

    def units(self, ota, name, side=None):
        sides = ("a", "b") if side is None else (side,)
        return sum(b.units for b in self.branches
                   if b.ota == ota and b.name == name and b.side in sides)

    def table(self):
        """(ota, name, side) -> units, every branch."""
        out = {}
        for b in self.branches:
            key = (b.ota, b.name, b.side)
            out[key] = out.get(key, 0.0) + b.units
        return out


def switch_phases(switches, node, targets):
    """Phases in which node connects to each target net, through the switches on it."""
    found = {}
    for a, b, gate, path in switches:
        if node not in (a, b):
            continue
        other = b if a == node else a
        if gate not in PHASE_OF_GATE:
            raise NetlistError(f"{path}: switch on {node} driven by {gate}, not a phase")
        if other not in targets and other != VCM:
            raise NetlistError(f"{path}: switch from {node} to {other}, neither VCM nor a "
                               f"virtual ground or signal")
        found.setdefault(other, set()).add(PHASE_OF_GATE[gate])
    return found


def plate(switches, node, targets, what):
    """(target net, phases on it) of a switched plate; VCM in the other phase."""
    found = switch_phases(switches, node, targets)
    signal = [n for n in found if n != VCM]
    if len(signal) != 1:
        raise NetlistError(f"{what} plate {node} reaches {len(signal)} {what} nets")
    phases = frozenset(found[signal[0]])
    vcm = frozenset(found.get(VCM, ()))
    if len(phases) != 1 or phases | vcm != {1, 2} or phases & vcm:
        raise NetlistError(f"{what} plate {node}: on {signal[0]} in {sorted(phases)}, on VCM "
                           f"in {sorted(vcm)}")
    return signal[0], phases


def read_filter(directory=None):
    """The filter's branches, read from kazeli_top and kazeli_biquad in directory."""
    directory = os.path.abspath(directory or SPICE_DIR)
    subckts = {}
    for name in TOP_FILES:
        read_subckts(os.path.join(directory, name), subckts)
    if TOP_CELL not in subckts:
        raise NetlistError(f"no {TOP_CELL} in {directory}")
    flat = flatten(subckts, TOP_CELL)
    if len(flat.otas) != 3:
        raise NetlistError(f"{len(flat.otas)} OTAs in {TOP_CELL}, not 3")

    # virtual grounds and outputs
    ground_of = {}
    output_of = {}
    for index, (vinp, vinn, voutp, voutn, path) in enumerate(flat.otas):
        ground_of[vinn] = (index, "a")
        ground_of[vinp] = (index, "b")
        output_of[voutp] = (index, "p")
        output_of[voutn] = (index, "n")
    signals = set(output_of) | set(INPUTS)

    # units grouped by their two nets
    groups = {}
    for c0, c1, units, path in flat.units:
        key = tuple(sorted((c0, c1)))
        groups[key] = groups.get(key, 0.0) + units

    raw = []
    for (n1, n2), units in groups.items():
        if n1 in ground_of or n2 in ground_of:
            top, bottom = (n1, n2) if n1 in ground_of else (n2, n1)
            ground, top_phases = top, frozenset({1, 2})
        else:
            reach1 = switch_phases(flat.switches, n1, set(ground_of) | signals)
            top, bottom = (n1, n2) if any(n in ground_of for n in reach1) else (n2, n1)
            ground, top_phases = plate(flat.switches, top, set(ground_of), "virtual-ground")
        if bottom in signals:
            source, bottom_phases = bottom, frozenset({1, 2})
        else:
            source, bottom_phases = plate(flat.switches, bottom, signals, "signal")
        switched = top_phases != {1, 2} or bottom_phases != {1, 2}
        raw.append((ground_of[ground], source, units, top_phases, bottom_phases, switched,
                    (top, bottom)))

    # roles: sec1 reads the input, bq2 drives the macro outputs
    roles = {}
    for (index, side), source, *_ in raw:
        if source in INPUTS:
            roles.setdefault(index, "sec1")
    for net in OUTPUTS:
        if net not in output_of:
            raise NetlistError(f"{net} is driven by no OTA")
        roles.setdefault(output_of[net][0], "bq2")
    rest = [i for i in range(3) if i not in roles]
    if len(rest) != 1 or sorted(roles.values()) != ["bq2", "sec1"]:
        raise NetlistError("cannot tell sec1, bq1 and bq2 apart from their connections")
    roles[rest[0]] = "bq1"

    branches = []
    for (index, side), source, units, top_phases, bottom_phases, switched, nets in raw:
        ota = roles[index]
        if source in INPUTS:
            origin, reading = "input", ("input", INPUTS[source])
        else:
            origin = roles[output_of[source][0]]
            reading = ("ota", origin, output_of[source][1])
        name = BRANCH_NAMES.get((ota, origin, switched), f"{origin}_to_{ota}")
        branches.append(Branch(ota, name, side, units, top_phases, bottom_phases, reading,
                               switched, nets))
    branches.sort(key=lambda b: (ROLES.index(b.ota), b.name, b.side))

    otas = {roles[i]: tuple(o[:4]) for i, o in enumerate(flat.otas)}
    bq2 = otas["bq2"]
    out_sign = +1 if bq2[2] == "outp" else -1
    return Circuit(branches, otas, out_sign, directory)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        circuit = read_filter(argv[0] if argv else None)
    except NetlistError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for (ota, name, side), units in circuit.table().items():
        print(f"units_{ota}_{name.lower()}_{side} = {units:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
