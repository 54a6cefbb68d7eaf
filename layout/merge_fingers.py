#!/usr/bin/env python3
# ==============================================================================================
# merge_fingers.py       extracted fingers merged into multi-finger devices
# ==============================================================================================
"""Merges the parallel fingers of a C-only extraction: EXTRACTED -o MERGED.

Magic extracts every finger of a drawn transistor as a device of its own (402 in the biquad
core against 154 in its schematic), and each costs ngspice a BSIM4 evaluation a time point.
Fingers of one model, length and finger width with the same gate, bulk and the same pair of
diffusion nets become one device of nf fingers: W, AD, AS, PD and PS are summed, the areas
and perimeters taken with the first finger's drain and source. Every other line, each wiring
capacitor among them, is written unchanged and in its place.
"""
import argparse
import re
import sys

MOS        = re.compile(r"^sky130_fd_pr__(?:special_)?[np]fet_\S+$")
GEOMETRY   = ("w", "l", "ad", "as", "pd", "ps")
HEADER     = "* {cell}, extracted by Magic, parallel fingers merged by layout/merge_fingers.py"


class NetlistError(Exception):
    """An extraction that cannot be merged as read."""


# ==============================================================================================
# Reading
# ==============================================================================================

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the file")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, geometry) of an extracted MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS.match(words[5]):
        return None
    name, drain, gate, source, bulk, model = words[:6]
    geometry = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        key = key.lower()
        if not sep or key not in GEOMETRY or key in geometry:
            raise NetlistError(f"unexpected parameter '{word}' on {name}")
        try:
            geometry[key] = float(value)
        except ValueError:
            raise NetlistError(f"unparsed value '{word}' on {name}") from None
    missing = [k for k in GEOMETRY if k not in geometry]
    if missing:
        raise NetlistError(f"{name} has no {', '.join(missing)}")
    return name, drain, gate, source, bulk, model, geometry


# ==============================================================================================
# Merging
# ==============================================================================================

def merge(text):
    """The merged netlist and the counts (devices written, fingers read)."""
    lines = logical_lines(text)
    subckt = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    if len(subckt) != 1 or len(subckt[0]) < 2:
        raise NetlistError("the extraction must hold exactly one .subckt")
    cell = subckt[0][1]

    out = [HEADER.format(cell=cell)]
    groups = {}
    fingers = 0
    for line in lines:
        if line.startswith("* ") and "extracted by Magic" in line:
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, g = mos
        fingers += 1
        key = (model, g["l"], g["w"], gate, bulk, frozenset((drain, source)))
        device = groups.get(key)
        if device is None:
            device = dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk,
                          model=model, l=g["l"], w=0.0, nf=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0)
            groups[key] = device
            out.append(device)
        turned = drain != device["drain"]
        device["w"] += g["w"]
        device["nf"] += 1
        device["ad"] += g["as"] if turned else g["ad"]
        device["as_"] += g["ad"] if turned else g["as"]
        device["pd"] += g["ps"] if turned else g["pd"]
        device["ps"] += g["pd"] if turned else g["ps"]
    if not fingers:
        raise NetlistError("no transistor in the extraction")

    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
        else:
            text_out.append(
                f"{item['name']} {item['drain']} {item['gate']} {item['source']} {item['bulk']} "
                f"{item['model']} w={item['w']:.6g} l={item['l']:.6g} nf={item['nf']} "
                f"ad={item['ad']:.6g} as={item['as_']:.6g} pd={item['pd']:.6g} ps={item['ps']:.6g}")
    return "\n".join(text_out), len(groups), fingers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as f:
            text = f.read()
        merged, devices, fingers = merge(text)
    except (OSError, NetlistError) as err:
        print(f"merge_fingers: {args.extracted}: {err}", file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(merged.rstrip("\n") + "\n")
    print(f"merge_fingers: {devices} devices from {fingers} fingers -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
