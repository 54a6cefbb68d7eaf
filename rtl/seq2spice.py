#!/usr/bin/env python3
"""Gate-level Verilog of kazeli_seq (Yosys, sky130_fd_sc_hd) -> SPICE subcircuit of kit cells.

    python3 rtl/seq2spice.py build/seq/kazeli_seq.v -o build/seq/kazeli_seq.spice

Writes `.subckt kazeli_seq <module ports in order> VDDD VSS`, one X line per kit cell (pins in
the order of the kit's SPICE file; VPWR and VPB to VDDD, VGND and VNB to VSS), followed by
copies of the used cells' transistor subcircuits from the kit file.

Conversions made on the copied cells:
  * W and L: the kit writes 420000u, i.e. 0.42 in the models' micron units (the sky130 models
    set `.option scale=1.0u`); written here as plain microns, w=0.42.
  * Junction areas, which the kit's cell netlists leave out (ngspice would take zero), are added
    to every MOS from its W by the rule of the kit's xschem symbols for nf = 1:
    ad = as = W * 0.29, pd = ps = 2 * (W + 0.29)   (microns and square microns).
Netlist handling:
  * `assign a = b` between internal nets joins them; an output port assigned from another port
    gets a sky130_fd_sc_hd__buf_2, an output port assigned a constant a sky130_fd_sc_hd__conb_1
    (tie cell, kept with its kit resistors); a constant on a cell pin is refused (map it with
    Yosys hilomap first).
  * Cell output pins left open get their own unconnected net (nc_INSTANCE_PIN); an open input
    pin is refused.
Python 3, standard library only.
"""
import argparse
import os
import re
import sys

POWER = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDDD", "VSS"]
JUNCTION_RULE = "ad = as = W*0.29, pd = ps = 2*(W+0.29)"
BUF = "sky130_fd_sc_hd__buf_2"
TIE = "sky130_fd_sc_hd__conb_1"


def die(msg):
    sys.exit("seq2spice: " + msg)


def net_name(tok):
    """Verilog net reference -> SPICE node name (escaped names and bit selects flattened)."""
    tok = tok.strip()
    if tok.startswith("\\"):
        tok = tok[1:]
    if tok.startswith("{"):
        die("concatenation not supported: %s (run splitnets)" % tok)
    name = re.sub(r"\[(\d+)\]$", r"_\1", tok)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def const_value(tok):
    m = re.fullmatch(r"\s*\d*'[bB]([01])\s*", tok)
    return None if m is None else int(m.group(1))


def parse_verilog(text):
    """Returns (module name, ports in order, {port: dir}, [(cell, inst, {pin: tok})], [(lhs, rhs)])."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # escaped identifiers end at white space: protect them from the tokenising below
    text = re.sub(r"\\(\S+)\s", lambda m: "\\" + m.group(1) + " ", text)
    m = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;", text, flags=re.S)
    if not m:
        die("no module header found")
    module = m.group(1)
    ports = [net_name(p) for p in m.group(2).split(",") if p.strip()]
    body = text[m.end():]
    end = body.find("endmodule")
    if end < 0:
        die("no endmodule")
    body = body[:end]
    dirs, cells, assigns = {}, [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        head = stmt.split()[0]
        if head in ("input", "output", "inout"):
            if "[" in stmt.split()[1]:
                die("bus port in %r (run splitnets -ports)" % stmt)
            for p in stmt.split(None, 1)[1].split(","):
                dirs[net_name(p)] = head
        elif head == "wire":
            continue
        elif head == "assign":
            lhs, rhs = stmt[len("assign"):].split("=", 1)
            assigns.append((lhs.strip(), rhs.strip()))
        else:
            mi = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", stmt)
            if not mi:
                die("cannot read statement: %r" % stmt)
            conns = {}
            for pin, tok in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", mi.group(3)):
                conns[pin] = tok
            cells.append((mi.group(1), mi.group(2), conns))
    for p in ports:
        if p not in dirs:
            die("port %s has no direction" % p)
    return module, ports, dirs, cells, assigns


def read_kit_cells(path):
    """Kit SPICE file -> {subckt name: (pins, [device lines])}, continuation lines joined."""
    lines = []
    with open(path) as f:
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw)
    subckts, cur = {}, None
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            cur = tok[1]
            subckts[cur] = (tok[2:], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subckts[cur][1].append(s)
    return subckts


def read_liberty_dirs(path, wanted):
    """Liberty file -> {cell: {pin: direction}} for the wanted cells (a light reading)."""
    out = {}
    with open(path) as f:
        text = f.read()
    for cell in wanted:
        m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
        if not m:
            continue
        nxt = re.search(r'\n\s*cell\s*\(', text[m.end():])
        chunk = text[m.end(): m.end() + nxt.start()] if nxt else text[m.end():]
        pins = {}
        for pm in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', chunk):
            dm = re.search(r'direction\s*:\s*"?(\w+)"?', chunk[pm.end():pm.end() + 4000])
            if dm:
                pins[pm.group(1)] = dm.group(1)
        out[cell] = pins
    return out


def num(tok):
    """'420000u' or '0.42' -> float in the file's (scaled micron) units."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", tok)
    if not m:
        die("cannot read number %r" % tok)
    return float(m.group(1)) * scale.get(m.group(2).lower(), 1.0)


def fmt(x):
    return "%.6g" % x


def convert_device(line):
    """One device line of a kit cell: plain micron W and L, junction areas on each MOS."""
    tok = line.split()
    params, rest = {}, []
    for t in tok:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            rest.append(t)
    model = rest[-1]
    out = rest[:]
    if "w" in params and "l" in params:
        w, l = num(params.pop("w")), num(params.pop("l"))
        out += ["w=" + fmt(w), "l=" + fmt(l)]
        if "fet" in model:
            for k in ("ad", "as", "pd", "ps"):
                if k in params:
                    die("device already has %s: %s" % (k, line))
            area, perim = w * 0.29, 2 * (w + 0.29)
            out += ["ad=" + fmt(area), "as=" + fmt(area), "pd=" + fmt(perim), "ps=" + fmt(perim)]
    out += ["%s=%s" % kv for kv in params.items()]
    return " ".join(out)


def main():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    ref = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("verilog")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--spice", default=os.path.join(ref, "spice", "sky130_fd_sc_hd.spice"))
    ap.add_argument("--liberty", default=os.path.join(ref, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"))
    a = ap.parse_args()

    try:
        with open(a.verilog) as f:
            module, ports, dirs, cells, assigns = parse_verilog(f.read())
    except OSError as e:
        die(str(e))
    kit = read_kit_cells(a.spice)

    # assigns: join internal nets, buffer port-to-port, tie constants on ports
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n

    extra = []
    for lhs, rhs in assigns:
        ln, c = net_name(lhs), const_value(rhs)
        if c is not None:
            if ln not in ports:
                die("constant assigned to internal net %s" % ln)
            extra.append((TIE, "tie_" + ln, {("HI" if c else "LO"): lhs}))
            continue
        rn = net_name(rhs)
        if ln in ports and rn in ports:
            extra.append((BUF, "buf_" + ln, {"A": rhs, "X": lhs}))
        elif ln in ports:
            alias[rn] = ln
        else:
            alias[ln] = rn
    cells = cells + extra

    used = sorted({c for c, _, _ in cells})
    for c in used:
        if c not in kit:
            die("cell %s is not in %s" % (c, a.spice))
    libdirs = read_liberty_dirs(a.liberty, used)

    xlines, names = [], set()
    for cell, inst, conns in cells:
        pins = kit[cell][0]
        iname = "X" + net_name(inst).lstrip("_")
        while iname in names:
            iname += "_"
        names.add(iname)
        for pin in conns:
            if pin not in pins:
                die("%s has no pin %s (instance %s)" % (cell, pin, inst))
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            tok = conns.get(pin, "")
            if const_value(tok) is not None:
                die("constant on %s.%s: map constants to tie cells (hilomap)" % (inst, pin))
            if tok == "":
                if libdirs.get(cell, {}).get(pin, "output") != "output":
                    die("input pin %s.%s is not connected" % (inst, pin))
                nodes.append("nc_%s_%s" % (iname[1:], pin))
                continue
            nodes.append(find(net_name(tok)))
        xlines.append("%s %s %s" % (iname, " ".join(nodes), cell))

    # cells used, with any kit subcircuit they call
    todo, done = list(used), []
    while todo:
        c = todo.pop(0)
        if c in done:
            continue
        done.append(c)
        for d in kit[c][1]:
            m = d.split()
            sub = [t for t in m if "=" not in t][-1]
            if sub in kit and sub not in done:
                todo.append(sub)

    out = []
    out.append("* kazeli_seq: wake-up sequencer on sky130_fd_sc_hd transistor cells.")
    out.append("* GENERATED by rtl/seq2spice.py from %s (Yosys, rtl/synth.ys); do not edit." % a.verilog)
    out.append("* Cells copied from %s." % a.spice)
    out.append("* W, L in microns (the models' scale is 1u); junction areas added to every MOS,")
    out.append("* which the kit's cell netlists leave out: %s (kit xschem symbols, nf=1)." % JUNCTION_RULE)
    out.append("* Supplies: VPWR, VPB -> VDDD; VGND, VNB -> VSS.")
    out.append("")
    out.append(".subckt %s %s" % (module, " ".join(ports + SUPPLIES)))
    out += xlines
    out.append(".ends %s" % module)
    for c in done:
        pins, devs = kit[c]
        out.append("")
        out.append(".subckt %s %s" % (c, " ".join(pins)))
        out += [convert_device(d) for d in devs]
        out.append(".ends %s" % c)
    os.makedirs(os.path.dirname(os.path.abspath(a.output)), exist_ok=True)
    with open(a.output, "w") as f:
        f.write("\n".join(out) + "\n")
    print("seq2spice: %s: %d cells (%s)" % (a.output, len(xlines), ", ".join(used)))


if __name__ == "__main__":
    main()
