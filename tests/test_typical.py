# ==============================================================================================
# test_typical.py        tests of benches/typical.py
# ==============================================================================================
import os
import stat
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import typical  # noqa: E402

CONFIG = """\
include = "limits.toml"

[[spec]]
name = "response_late"
figure = "response.resp_1m_db"
max = -2.05
at = {tdtrk = "15n"}
"""

LIMITS = """\
[[spec]]
name = "response_1m"
figure = "response.resp_1m_db"
min = -2.85
max = -2.05

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_us"
max = 3

[[spec]]
name = "wakeup_stretch"
figure = "wakeup.t_wake_us"
max = 2
stretch = true
"""

RESPONSE_LOG = """\
   Generating output for cell kazeli_biquad
response tt: gain_200k_db=-0.083775, resp_1m_db=-2.3188, rej_3m_db=-29.439
response tt tdtrk=15n: gain_200k_db=-0.084551, resp_1m_db=-2.3203, rej_3m_db=-29.439
row response_1m, met on the schematic: -2.31884 dB (at least -2.85, at most -2.05) at tt
row response_late, met on the schematic: -2.32035 dB (at most -2.05) at tt tdtrk=15n
Not a sign-off. Schematic of kazeli_seq; runs in build/typical/response/spec
"""

RESPONSE_VALUES = """\
row,where,value,unit,netlist
response_1m,tt,-2.31884,dB,schematic
response_late,tt tdtrk=15n,-2.32035,dB,schematic
"""

WAKEUP_LOG = """\
wakeup tt: t_wake_us=2.1, gain_dc=0.98897, a1=1..2 and 3 more
row wakeup, met on the schematic: 2.1 us (at most 3) at tt
row wakeup_stretch, missed on the schematic: 2.1 us (at most 2) at tt
Not a sign-off.
"""

WAKEUP_VALUES = """\
row,where,value,unit,netlist
wakeup,tt,2.1,us,schematic
wakeup_stretch,tt,2.1,us,schematic
"""


def project(tmp_path, logs):
    """Configuration and one folder of runs: logs maps bench -> (log text, values.csv text or None)."""
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    out = tmp_path / "runs"
    for bench, (log, values) in logs.items():
        (out / bench / "spec").mkdir(parents=True)
        if log is not None:
            (out / (bench + ".log")).write_text(log)
        if values is not None:
            (out / bench / "spec" / "values.csv").write_text(values)
    return str(tmp_path / "config.toml"), str(out)


def table_of(config, out, benches):
    cwd = os.getcwd()
    os.chdir(os.path.dirname(config))
    try:
        return typical.gather(out, benches, typical.load_rows(config))
    finally:
        os.chdir(cwd)


# ---- known table -----------------------------------------------------------------------------

def test_known_table(tmp_path):
    config, out = project(tmp_path, {"response": (RESPONSE_LOG, RESPONSE_VALUES),
                                     "wakeup": (WAKEUP_LOG, WAKEUP_VALUES)})
    table, failures = table_of(config, out, ["response", "wakeup"])
    assert failures == []
    assert table == [
        ("response", "tt", "gain_200k_db", "-0.083775", "", "", "", ""),
        ("response", "tt", "resp_1m_db", "-2.3188", "dB", "response_1m", "at least -2.85, at most -2.05", "met"),
        ("response", "tt", "rej_3m_db", "-29.439", "", "", "", ""),
        ("response", "tt tdtrk=15n", "gain_200k_db", "-0.084551", "", "", "", ""),
        ("response", "tt tdtrk=15n", "resp_1m_db", "-2.3203", "dB", "response_late", "at most -2.05", "met"),
        ("response", "tt tdtrk=15n", "rej_3m_db", "-29.439", "", "", "", ""),
        ("wakeup", "tt", "t_wake_us", "2.1", "us", "wakeup", "at most 3", "met"),
        ("wakeup", "tt", "t_wake_us", "2.1", "us", "wakeup_stretch", "at most 2", "missed (stretch)"),
        ("wakeup", "tt", "gain_dc", "0.98897", "", "", "", ""),
        ("wakeup", "tt", "a1", "1..2", "", "", "", ""),
        ("wakeup", "tt", "(3 more not printed)", "", "", "", "", ""),
    ]
    text = typical.format_table(table)
    assert text.splitlines()[0].split() == ["Bench", "Run", "Figure", "Value", "Unit", "Row", "Limit", "Verdict"]


def test_missed_row_fails(tmp_path):
    log = RESPONSE_LOG.replace("met on the schematic: -2.31884", "missed on the schematic: -2.31884")
    config, out = project(tmp_path, {"response": (log, RESPONSE_VALUES)})
    _, failures = table_of(config, out, ["response"])
    assert len(failures) == 1 and "response_1m missed" in failures[0]


# ---- runs that give no figures ---------------------------------------------------------------

def test_bench_that_failed_to_run(tmp_path):
    log = ("response tt: the post of bench response exited with 2: measure.py: error: no column; "
           "see build/typical/response/spec/response/tt/post.log\n"
           "row response_1m, not measured: 1 of 1 runs gave no value: at tt, the post exited\n")
    config, out = project(tmp_path, {"response": (log, "row,where,value,unit,netlist\n")})
    table, failures = table_of(config, out, ["response"])
    assert any(f.startswith("response at tt: the post of bench response exited") for f in failures)
    assert any("response_1m not measured" in f for f in failures)
    assert ("response", "", "resp_1m_db", "", "", "response_1m", "", "not measured") in table


@pytest.mark.parametrize("which", ["log", "values"])
def test_missing_file_fails(tmp_path, which):
    logs = {"response": (None if which == "log" else RESPONSE_LOG,
                         None if which == "values" else RESPONSE_VALUES)}
    config, out = project(tmp_path, logs)
    with pytest.raises(typical.GatherError, match="cannot read"):
        table_of(config, out, ["response"])


def test_log_without_figures_fails(tmp_path):
    config, out = project(tmp_path, {"response": ("Not a sign-off.\n", RESPONSE_VALUES)})
    with pytest.raises(typical.GatherError, match="no line of figures"):
        table_of(config, out, ["response"])


# ---- garbled lines ---------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "row response_1m, met on the schematic: -2.3x dB (at least -2.85) at tt",
    "row response_1m, met on the schematic: -2.31884 dB at tt",
    "row response_1m met: -2.31884 dB (at most -2.05) at tt",
])
def test_garbled_row_line_fails(tmp_path, line):
    log = RESPONSE_LOG.replace(
        "row response_1m, met on the schematic: -2.31884 dB (at least -2.85, at most -2.05) at tt", line)
    config, out = project(tmp_path, {"response": (log, RESPONSE_VALUES)})
    with pytest.raises(typical.GatherError, match="not understood"):
        table_of(config, out, ["response"])


@pytest.mark.parametrize("body", ["gain_200k_db=-0.08, resp_1m_db", "resp_1m_db=nan", "resp_1m_db=-2.3 dB"])
def test_garbled_figure_line_is_a_failure(tmp_path, body):
    log = RESPONSE_LOG.replace("response tt: gain_200k_db=-0.083775, resp_1m_db=-2.3188, rej_3m_db=-29.439",
                               "response tt: " + body)
    config, out = project(tmp_path, {"response": (log, RESPONSE_VALUES)})
    table, failures = table_of(config, out, ["response"])
    assert failures == ["response at tt: " + body]
    assert not any(r[1] == "tt" and r[3] for r in table)


def test_values_file_that_disagrees_fails(tmp_path):
    config, out = project(tmp_path, {"response": (RESPONSE_LOG, RESPONSE_VALUES.replace("-2.31884", "-2.5"))})
    with pytest.raises(typical.GatherError, match="values.csv"):
        table_of(config, out, ["response"])


def test_row_not_in_configuration_fails(tmp_path):
    log = RESPONSE_LOG + "row gain, met: 0.1 dB (at most 0.25) at tt\n"
    config, out = project(tmp_path, {"response": (log, RESPONSE_VALUES + "gain,tt,0.1,dB,schematic\n")})
    with pytest.raises(typical.GatherError, match="not in the configuration"):
        table_of(config, out, ["response"])


# ---- the runner ------------------------------------------------------------------------------

STAND_IN = """\
#!/bin/sh
# stand-in for signoff sim: prints a log for the bench in $3 and writes values.csv under --out
bench=$3
for a in "$@"; do out=$a; done
mkdir -p "$out/spec"
case $bench in
  response) cat "$STAND_IN_DIR/response.log"; cp "$STAND_IN_DIR/response.csv" "$out/spec/values.csv" ;;
  *) echo "$bench tt: ngspice: Error: unknown subckt"; echo "row,where,value,unit,netlist" > "$out/spec/values.csv"; exit 1 ;;
esac
"""


def test_runner_names_the_bench_that_failed(tmp_path, monkeypatch, capsys):
    config, _ = project(tmp_path, {})
    (tmp_path / "response.log").write_text(RESPONSE_LOG)
    (tmp_path / "response.csv").write_text(RESPONSE_VALUES)
    tool = tmp_path / "signoff"
    tool.write_text(STAND_IN)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("STAND_IN_DIR", str(tmp_path))
    monkeypatch.setattr(typical, "SIGNOFF", str(tool))
    monkeypatch.chdir(tmp_path)
    code = typical.main(["--config", config, "--out", str(tmp_path / "runs"), "--jobs", "2", "response", "wakeup"])
    captured = capsys.readouterr()
    assert code == 1
    assert "response_1m" in captured.out
    assert "wakeup: signoff sim exited with 1" in captured.err
    assert "wakeup at tt: ngspice: Error: unknown subckt" in captured.err
    assert captured.out.count("start ") == 2 and captured.out.count("end ") == 2
