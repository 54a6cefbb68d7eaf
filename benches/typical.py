#!/usr/bin/env python3
# ==============================================================================================
# typical.py             parallel bench runs and their table of figures
# ==============================================================================================
"""Runs benches with signoff sim side by side and prints their figures."""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

# ---- what signoff sim prints -----------------------------------------------------------------
# 'BENCH RUN: name=value, name=low..high and N more' and
# 'row NAME, STATUS: VALUE UNIT (LIMIT) at RUN'
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE   = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>%s)(?:\.\.(?P<high>%s))?$" % (NUMBER, NUMBER))
MORE     = re.compile(r"^(?P<body>.*) and (?P<count>\d+) more$")
ROW      = re.compile(r"^row (?P<name>[A-Za-z_]\w*), (?P<status>[^:]+): (?P<rest>.*)$")
JUDGED   = re.compile(r"^(?P<value>%s)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)(?:; (?P<note>.*))?$"
                      % NUMBER)
VERDICTS = ("met", "missed")
SIGNOFF  = "signoff"


class GatherError(Exception):
    """A log or a values file that gives no table."""


# ---- configuration ---------------------------------------------------------------------------

def load_rows(config):
    """Row name -> (figure, stretch), following the configuration's includes."""
    rows, seen, todo = {}, set(), [config]
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except OSError as e:
            raise GatherError("cannot read %s: %s" % (path, e.strerror or e))
        except tomllib.TOMLDecodeError as e:
            raise GatherError("%s: %s" % (path, e))
        include = data.get("include", [])
        todo += [include] if isinstance(include, str) else list(include)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], bool(spec.get("stretch", False)))
    return rows


# ---- one bench's log -------------------------------------------------------------------------

def parse_figures(body):
    """'a=1, b=2..3 and 4 more' -> ([(name, text)], 4); None when the body is not a list of figures."""
    more = 0
    m = MORE.match(body)
    if m:
        body, more = m.group("body"), int(m.group("count"))
    figures = []
    for item in body.split(", "):
        f = FIGURE.match(item.strip())
        if not f:
            return None
        values = [float(f.group("value"))] + ([float(f.group("high"))] if f.group("high") else [])
        if not all(math.isfinite(v) for v in values):
            return None
        figures.append((f.group("name"), item.strip().split("=", 1)[1]))
    return figures, more


def parse_log(bench, path):
    """Figure lines and row lines that signoff sim printed for one bench.

    Returns (runs, rows, failures): runs maps a run ('tt', 'tt amplitude=0.25') to its
    figures and the count left unprinted, rows is a list of dicts, failures a list of
    (run, message) for runs that gave no figures.
    """
    try:
        with open(path, errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise GatherError("cannot read %s: %s" % (path, e.strerror or e))
    runs, rows, failures = {}, [], []
    head = re.compile(r"^%s (?P<run>[^:]+): (?P<body>.*)$" % re.escape(bench))
    for number, line in enumerate(lines, start=1):
        h = head.match(line)
        if h:
            parsed = parse_figures(h.group("body"))
            if parsed is None:
                failures.append((h.group("run"), h.group("body")))
            else:
                runs[h.group("run")] = parsed
            continue
        if not line.startswith("row "):
            continue
        r = ROW.match(line)
        if not r:
            raise GatherError("%s line %d: row line not understood: %r" % (path, number, line[:80]))
        status = r.group("status")
        row = {"name": r.group("name"), "status": status, "detail": r.group("rest")}
        if status.split()[0] in VERDICTS:
            j = JUDGED.match(r.group("rest"))
            if not j:
                raise GatherError("%s line %d: row line not understood: %r" % (path, number, line[:80]))
            row.update(value=j.group("value"), unit=(j.group("unit") or "").strip(),
                       limit=j.group("limit"), where=j.group("where"))
        rows.append(row)
    if not runs and not failures:
        raise GatherError("%s: no line of figures for bench %s" % (path, bench))
    return runs, rows, failures


def read_values(path):
    """spec/values.csv -> {(row, where): value}."""
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise GatherError("%s: no header row,where,value" % path)
            values = {}
            for number, rec in enumerate(reader, start=2):
                try:
                    values[(rec["row"], rec["where"])] = float(rec["value"])
                except (TypeError, ValueError):
                    raise GatherError("%s line %d: value not a number" % (path, number))
            return values
    except OSError as e:
        raise GatherError("cannot read %s: %s" % (path, e.strerror or e))


# ---- table -----------------------------------------------------------------------------------

def gather(out, benches, rows_of_config):
    """Table lines (bench, run, figure, value, unit, row, limit, verdict) and the failures found."""
    table, failures = [], []
    for bench in benches:
        runs, rows, failed = parse_log(bench, os.path.join(out, bench + ".log"))
        values = read_values(os.path.join(out, bench, "spec", "values.csv"))
        failures += ["%s at %s: %s" % (bench, run, message) for run, message in failed]

        attached = {}
        for row in rows:
            name = row["name"]
            if name not in rows_of_config:
                raise GatherError("%s.log: row %s is not in the configuration" % (bench, name))
            figure, stretch = rows_of_config[name]
            verdict = row["status"].split()[0] if row["status"].split()[0] in VERDICTS else row["status"]
            if verdict in VERDICTS:
                recorded = values.get((name, row["where"]))
                if recorded is None or not math.isclose(recorded, float(row["value"]), rel_tol=1e-4, abs_tol=1e-12):
                    raise GatherError("%s: row %s at %s reads %s, values.csv %s" % (
                        bench, name, row["where"], row["value"], recorded))
            else:
                failures.append("%s: row %s %s: %s" % (bench, name, row["status"], row["detail"]))
            if stretch:
                verdict += " (stretch)"
            elif verdict == "missed":
                failures.append("%s: row %s missed: %s %s (%s) at %s" % (
                    bench, name, row["value"], row["unit"], row["limit"], row["where"]))
            key = (row.get("where"), figure.split(".", 1)[1] if figure.startswith(bench + ".") else figure)
            attached.setdefault(key, []).append((name, row.get("unit", ""), row.get("limit", ""), verdict))

        for run, (figures, more) in runs.items():
            for name, value in figures:
                for row_name, unit, limit, verdict in attached.pop((run, name), [("", "", "", "")]):
                    table.append((bench, run, name, value, unit, row_name, limit, verdict))
            if more:
                table.append((bench, run, "(%d more not printed)" % more, "", "", "", "", ""))
        for (run, figure), entries in attached.items():
            for row_name, unit, limit, verdict in entries:
                table.append((bench, run or "", figure, "", unit, row_name, limit, verdict))
    return table, failures


def format_table(table):
    head = ("Bench", "Run", "Figure", "Value", "Unit", "Row", "Limit", "Verdict")
    widths = [max(len(str(r[i])) for r in [head] + table) for i in range(len(head))]
    lines = ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in [head] + table]
    lines.insert(1, "  ".join("-" * w for w in widths))
    return "\n".join(lines)


# ---- runs ------------------------------------------------------------------------------------

def run_benches(config, out, benches, jobs, corner, at):
    """signoff sim for each bench in its own folder, at most jobs simulations at once."""
    workers = max(1, min(jobs, len(benches)))
    cores = max(1, jobs // workers)
    lock = threading.Lock()
    os.makedirs(out, exist_ok=True)

    def one(bench):
        log = os.path.join(out, bench + ".log")
        if os.path.exists(log):
            os.remove(log)
        command = [SIGNOFF, "sim", config, bench, "--corner", corner, "--samples", "0",
                   "-j", str(cores), "--out", os.path.join(out, bench)]
        if at:
            command += ["--at", at]
        with lock:
            print("start %-10s %s" % (bench, " ".join(command)), flush=True)
        start = time.monotonic()
        with open(log, "w") as f:
            try:
                code = subprocess.call(command, stdout=f, stderr=subprocess.STDOUT)
            except OSError as e:
                f.write("typical.py: cannot start %s: %s\n" % (SIGNOFF, e))
                code = 127
        seconds = time.monotonic() - start
        with lock:
            print("end   %-10s %6.0f s  exit %d" % (bench, seconds, code), flush=True)
        return bench, code

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, benches))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="typical.py", description=__doc__.split("\n")[0])
    ap.add_argument("benches", nargs="+", metavar="BENCH")
    ap.add_argument("--config", default="signoff/kazeli.toml")
    ap.add_argument("--out", default="build/typical")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--at", help="NAME=VALUES, passed to signoff sim")
    ap.add_argument("--table-only", action="store_true", help="print the table of earlier runs")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")

    start = time.monotonic()
    codes = {}
    if not a.table_only:
        codes = run_benches(a.config, a.out, a.benches, a.jobs, a.corner, a.at)

    failures = ["%s: signoff sim exited with %d (%s)" % (b, c, os.path.join(a.out, b + ".log"))
                for b, c in codes.items() if c != 0]
    table = []
    try:
        rows = load_rows(a.config)
        for bench in a.benches:
            try:
                part, failed = gather(a.out, [bench], rows)
            except GatherError as e:
                failures.append("%s: %s" % (bench, e))
                continue
            table += part
            failures += failed
    except GatherError as e:
        failures.append(str(e))

    if table:
        print(format_table(table))
    if not a.table_only:
        print("wall time %.0f s, %d benches, %d jobs" % (time.monotonic() - start, len(a.benches), a.jobs))
    for message in failures:
        print("typical.py: failed: %s" % message, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
