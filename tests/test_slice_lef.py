"""Wire slice LEF copy: antenna values on a small slice with a known answer."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/slice_lef"
SCRIPT = ROOT / "flow/slice_lef.py"
sys.path.insert(0, str(ROOT / "flow"))
import slice_lef  # noqa: E402


def texts():
    return {name: (CASES / name).read_text() for name in ("slice.lef", "slice.def", "cells.lef")}


def pin_block(text, pin):
    return re.search(rf"PIN {re.escape(pin)}\n(.*?)END {re.escape(pin)}\n", text, re.S).group(1)


def copy(lef=None, def_text=None, cells=None, no_diode=("clock",)):
    given = texts()
    area = slice_lef.diode_area(cells if cells is not None else given["cells.lef"])
    return slice_lef.copy_lef(lef if lef is not None else given["slice.lef"],
                              def_text if def_text is not None else given["slice.def"], area, set(no_diode))


def test_known_values():
    text, inputs = copy()
    assert inputs == 2
    clock, data, result = (pin_block(text, pin) for pin in ("clock", "data[0]", "result"))
    assert "ANTENNAGATEAREA 0.060000 ;" in clock and "ANTENNADIFFAREA" not in clock
    assert "ANTENNAGATEAREA 0.060000 ;" in data and "ANTENNADIFFAREA 0.434700 ;" in data
    assert "ANTENNA" not in result
    # the rest of the LEF as it was
    assert re.sub(r"[ ]*ANTENNA\w+ [0-9.]+ ;\n", "", text) == texts()["slice.lef"]


def test_diode_area_is_the_cells_own():
    cells = texts()["cells.lef"].replace("ANTENNADIFFAREA  0.434700", "ANTENNADIFFAREA  0.869400")
    assert "ANTENNADIFFAREA 0.869400 ;" in pin_block(copy(cells=cells)[0], "data[0]")


def test_input_without_its_diode_fails():
    def_text = texts()["slice.def"].replace("    - port_diode_data_0_ sky130_fd_sc_hd__diode_2 + PLACED ( 2000 1000 ) N ;\n",
                                            "")
    with pytest.raises(slice_lef.SliceLefError, match="input data\\[0\\] has no port_diode_data_0_"):
        copy(def_text=def_text)


def test_diode_on_another_net_fails():
    def_text = texts()["slice.def"].replace("( port_diode_data_0_ DIODE ) ( input1 A )", "( input1 A )")
    def_text = def_text.replace("- net1 ( input1 X )", "- net1 ( port_diode_data_0_ DIODE ) ( input1 X )")
    with pytest.raises(slice_lef.SliceLefError, match="not on input data\\[0\\]'s net"):
        copy(def_text=def_text)


def test_clock_input_without_no_diode_fails():
    with pytest.raises(slice_lef.SliceLefError, match="input clock has no port_diode_clock"):
        copy(no_diode=())


def test_clock_input_with_a_diode_fails():
    def_text = texts()["slice.def"].replace(
        "COMPONENTS 3 ;\n", "COMPONENTS 4 ;\n    - port_diode_clock sky130_fd_sc_hd__diode_2 + PLACED ( 0 0 ) N ;\n")
    with pytest.raises(slice_lef.SliceLefError, match="clock input clock has a port_diode_clock"):
        copy(def_text=def_text)


@pytest.mark.parametrize("name", ["result", "nokit"])
def test_no_diode_on_a_name_that_is_no_input_fails(name):
    with pytest.raises(slice_lef.SliceLefError, match=f"--no-diode names {name}"):
        copy(no_diode=("clock", name))


def test_port_diode_of_another_cell_fails():
    def_text = texts()["slice.def"].replace("port_diode_data_0_ sky130_fd_sc_hd__diode_2",
                                            "port_diode_data_0_ sky130_fd_sc_hd__buf_2")
    with pytest.raises(slice_lef.SliceLefError, match="is a sky130_fd_sc_hd__buf_2"):
        copy(def_text=def_text)


def test_lef_with_antenna_values_fails():
    lef = texts()["slice.lef"].replace("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    ANTENNAGATEAREA 1.0 ;\n", 1)
    with pytest.raises(slice_lef.SliceLefError, match="already holds antenna values"):
        copy(lef=lef)


def test_lef_without_inputs_fails():
    lef = texts()["slice.lef"].replace("DIRECTION INPUT", "DIRECTION OUTPUT")
    with pytest.raises(slice_lef.SliceLefError, match="no input pin"):
        copy(lef=lef, no_diode=())


def test_cell_lef_without_the_diode_fails():
    cells = texts()["cells.lef"].replace("sky130_fd_sc_hd__diode_2", "nokit_diode")
    with pytest.raises(slice_lef.SliceLefError, match="no MACRO sky130_fd_sc_hd__diode_2"):
        copy(cells=cells)


@pytest.mark.parametrize("section", ["COMPONENTS", "NETS"])
def test_def_without_a_section_fails(section):
    def_text = re.sub(rf"{section} [0-9]+ ;.*?END {section}\n", "", texts()["slice.def"], flags=re.S)
    with pytest.raises(slice_lef.SliceLefError, match=f"no {section} section"):
        copy(def_text=def_text)


def run_script(tmp_path, **paths):
    files = {"lef": CASES / "slice.lef", "def": CASES / "slice.def", "cell-lef": CASES / "cells.lef"}
    files.update(paths)
    command = [sys.executable, str(SCRIPT), "--out", str(tmp_path / "copy.lef"), "--no-diode", "clock"]
    for option, path in files.items():
        command += [f"--{option}", str(path)]
    return subprocess.run(command, capture_output=True, text=True)


def test_script_writes_the_copy(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 inputs" in result.stdout
    assert (tmp_path / "copy.lef").read_text() == copy()[0]


@pytest.mark.parametrize("option", ["lef", "def", "cell-lef"])
def test_script_fails_on_a_missing_or_empty_file(tmp_path, option):
    result = run_script(tmp_path, **{option: tmp_path / "nothing"})
    assert result.returncode == 1 and "not found" in result.stderr
    (tmp_path / "empty").write_text("\n")
    result = run_script(tmp_path, **{option: tmp_path / "empty"})
    assert result.returncode == 1 and "is empty" in result.stderr
    assert not (tmp_path / "copy.lef").exists()
