# ==============================================================================================
# test_merge_fingers.py  tests of layout/merge_fingers.py
# ==============================================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell A B G VDD VSS\n"
NFET = "sky130_fd_pr__nfet_01v8"


def net(*body):
    return HEAD + "\n".join(body) + "\n.ends cell\n"


def devices(text):
    return [ln.split() for ln in text.split("\n") if ln[:1] == "X"]


def params(words):
    return {k: float(v) for k, _, v in (w.partition("=") for w in words[6:])}


# ==============================================================================================
# Known answers
# ==============================================================================================

def test_two_fingers_one_turned():
    text = net(f"X0 A G B VSS {NFET} ad=1 pd=4 as=2 ps=6 w=4 l=0.5",
               f"X1 B G A VSS {NFET} ad=3 pd=8 as=5 ps=10 w=4 l=0.5")
    merged, n, fingers = merge_fingers.merge(text)
    (d,) = devices(merged)
    p = params(d)
    assert (n, fingers) == (1, 2)
    assert d[1:6] == ["A", "G", "B", "VSS", NFET]
    assert (p["w"], p["nf"], p["l"]) == (8, 2, 0.5)
    # X1's drain is A's other side: its AS and PS join the drain
    assert (p["ad"], p["as"], p["pd"], p["ps"]) == (1 + 5, 2 + 3, 4 + 10, 6 + 8)


def test_three_fingers_not_turned():
    text = net(*[f"X{k} A G B VSS {NFET} ad=1 pd=2 as=3 ps=4 w=2 l=1" for k in range(3)])
    (d,) = devices(merge_fingers.merge(text)[0])
    p = params(d)
    assert (p["w"], p["nf"], p["ad"], p["as"], p["pd"], p["ps"]) == (6, 3, 3, 9, 6, 12)


@pytest.mark.parametrize("other", [
    f"X1 A VDD B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",            # gate
    f"X1 A G B VDD {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",              # bulk
    f"X1 A G VDD VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",            # diffusion
    f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=1",                # length
    f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=2 l=0.5",              # finger width
    "X1 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.5",  # model
])
def test_different_devices_stay_apart(other):
    text = net(f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5", other)
    merged, n, fingers = merge_fingers.merge(text)
    assert (n, fingers) == (2, 2)
    assert [d[0] for d in devices(merged)] == ["X0", "X1"]


def test_other_lines_kept_in_place():
    text = net("C0 A VSS 1.5e-15",
               f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
               "X5 A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85",
               f"X1 B G A VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
               "X3 A B VSS sky130_fd_pr__res_high_po_0p35 l=10")
    lines = merge_fingers.merge(text)[0].split("\n")
    assert lines[0].startswith("* cell, extracted by Magic, parallel fingers merged")
    assert lines[1] == ".subckt cell A B G VDD VSS"
    assert lines[2] == "C0 A VSS 1.5e-15"
    assert lines[3].startswith("X0 A G B VSS")
    assert lines[4] == "X5 A B sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85"
    assert lines[5] == "X3 A B VSS sky130_fd_pr__res_high_po_0p35 l=10"
    assert lines[6] == ".ends cell"


def test_continuation_lines_joined():
    text = net(f"X0 A G B VSS {NFET} ad=1 pd=1", "+ as=1 ps=1 w=4 l=0.5",
               f"X1 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5")
    assert merge_fingers.merge(text)[1:] == (1, 2)


# ==============================================================================================
# Refusals
# ==============================================================================================

@pytest.mark.parametrize("line, message", [
    (f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 l=0.5", "no w"),
    (f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5 m=2", "unexpected parameter"),
    (f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4u l=0.5", "unparsed value"),
])
def test_garbled_device_refused(line, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(net(line))


def test_no_subckt_refused():
    with pytest.raises(merge_fingers.NetlistError, match="one .subckt"):
        merge_fingers.merge(f"X0 A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5\n")


def test_no_transistor_refused():
    with pytest.raises(merge_fingers.NetlistError, match="no transistor"):
        merge_fingers.merge(net("C0 A VSS 1e-15"))


def test_missing_file_fails(tmp_path, capsys):
    code = merge_fingers.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()
    assert "merge_fingers" in capsys.readouterr().err


def test_main_writes_file(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(net(*[f"X{k} A G B VSS {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.5" for k in range(4)]))
    dst = tmp_path / "out.spice"
    assert merge_fingers.main([str(src), "-o", str(dst)]) == 0
    (d,) = devices(dst.read_text())
    assert params(d)["nf"] == 4
