# Finger merging tests
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout/merge_fingers.py"

# Four fingers of one device, two of them with source and drain the other way round, one finger on another gate,
# and the elements that must pass through untouched
EXTRACTION = """* cell, extracted by Magic
.subckt cell in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=1 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=1
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.1 ps=1 w=1 l=1
X4 out vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.4 ps=4 w=1 l=1
X5 in out vss sky130_fd_pr__res_high_po_1p41 l=0.51
X6 in vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
C0 out vss 1.5e-14
C1 in out 2.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def sizes(words):
    return {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_parallel_fingers_become_one_device_with_their_count():
    merged, fingers, count = merge_fingers.merge(EXTRACTION)
    assert (fingers, count) == (5, 2)
    first, second = devices(merged)
    assert first[1:6] == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert sizes(first)["m"] == 4 and sizes(first)["mult"] == 4
    assert sizes(first)["w"] == 1 and sizes(first)["l"] == 1
    assert second[1:6] == ["out", "vdd", "vss", "vss", "sky130_fd_pr__nfet_01v8"] and sizes(second)["m"] == 1


def test_areas_follow_the_terminals_when_fingers_are_turned():
    merged, _, _ = merge_fingers.merge(EXTRACTION)
    first = sizes(devices(merged)[0])
    # on out: 0.1, 0.1 (turned), 0.2, 0.1 (turned); on vss: 0.3, 0.3, 0.2, 0.5
    assert first["ad"] == pytest.approx(0.125) and first["as"] == pytest.approx(0.325)
    assert first["pd"] == pytest.approx(1.25) and first["ps"] == pytest.approx(3.25)


def test_other_elements_pass_through():
    merged, _, _ = merge_fingers.merge(EXTRACTION)
    for line in ("X5 in out vss sky130_fd_pr__res_high_po_1p41 l=0.51", "X6 in vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28",
                 "C0 out vss 1.5e-14", "C1 in out 2.5e-15", ".subckt cell in out vdd vss", ".ends cell"):
        assert line in merged.splitlines()


@pytest.mark.parametrize("text", [
    "",
    EXTRACTION.replace(".ends cell\n", ""),
    EXTRACTION + EXTRACTION,
    EXTRACTION.replace(" w=1 l=1\nX1", " l=1\nX1"),
    EXTRACTION.replace("ad=0.4 pd=4", "ad=garbled pd=4"),
    EXTRACTION.replace("X4 out vdd vss vss", "X4 out vdd vss"),
    EXTRACTION.replace("ps=4 w=1 l=1", "ps=4 w=1 l=1 m=2"),
], ids=["empty", "no ends", "two subcircuits", "no width", "garbled value", "three terminals", "already merged"])
def test_garbled_extraction_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_script_writes_a_titled_netlist_and_fails_on_a_missing_file(tmp_path):
    source, out = tmp_path / "extracted.spice", tmp_path / "merged.spice"
    source.write_text(EXTRACTION)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith("* Written by layout/merge_fingers.py")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(out)],
                             capture_output=True, text=True)
    assert missing.returncode != 0
