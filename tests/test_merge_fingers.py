import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* ring_core, extracted by Magic
.subckt ring_core a b vdd vss
X0 t1 vtail vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X1 vss vtail t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X2 t1 vtail vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X3 a b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.35
X4 t1 vtail vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2
C0 a vss 1.5e-15
.ends ring_core
"""


def devices(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("X") and "fet" in words[5]}


def sizes(words):
    return dict((key, float(value)) for key, value in (word.split("=") for word in words[6:]))


def test_fingers_of_one_device_merge_with_their_junctions():
    merged = devices(merge_fingers.merge(NETLIST))
    assert sorted(merged) == ["X0", "X3", "X4"]
    tail = merged["X0"]
    assert tail[1:6] == ["t1", "vtail", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    found = sizes(tail)
    assert found["nf"] == 3 and found["w"] == pytest.approx(6) and found["l"] == pytest.approx(1)
    # the finger written source first has its areas swapped back to the drain's side
    assert found["ad"] == pytest.approx(0.29 + 0.29 + 0.29)
    assert found["as"] == pytest.approx(0.58 + 0.58 + 0.29)
    assert found["pd"] == pytest.approx(2.29 * 3)
    assert found["ps"] == pytest.approx(4.58 * 2 + 2.29)


def test_other_lengths_and_elements_stay_apart():
    text = merge_fingers.merge(NETLIST)
    assert sizes(devices(text)["X4"])["nf"] == 1
    assert "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2" in text
    assert "C0 a vss 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0 ") < text.index(".ends")


def test_garbled_sizes_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=4 l=0.35", "w=4"))
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=4 l=0.35", "w=4 l=0.35 m"))
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=4 l=0.35", "w=4 l=0.35 mult=2"))
