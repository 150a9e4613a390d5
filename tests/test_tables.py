"""Device tables: their readings of sweeps, netlists and inverter waveforms."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tables  # noqa: E402

VT = 0.45
K = 200e-6          # A / V^2 for the 1 um width
LAMBDA = 0.05       # gds = LAMBDA * id
CGG = 2e-15


def square_law(gate):
    """Square law above VT, with an exponential tail below it that meets it at 0.1 V of overdrive."""
    over = np.maximum(gate - VT, 0.0)
    strong = K * over ** 2
    slope = 2 / 0.1
    tail = K * 0.1 ** 2 * np.exp(slope * (gate - VT - 0.1))
    current = np.where(gate - VT >= 0.1, strong, tail)
    gm = np.where(gate - VT >= 0.1, 2 * K * over, slope * tail)
    return current, gm


def test_rows_at_gm_id_known_square_law():
    gate = np.arange(0, 1.8001, 0.001)
    current, gm = square_law(gate)
    rows = tables.rows_at_gm_id(gate, current, gm, LAMBDA * current, np.full_like(gate, CGG), targets=[4, 10, 25])
    # 25 per volt lies beyond the square law's 20 at its meeting point: no row
    assert [row["gm_id_per_v"] for row in rows] == [4, 10]
    for row in rows:
        over = 2 / row["gm_id_per_v"]
        assert row["vgs_v"] == pytest.approx(VT + over, abs=1e-3)
        assert row["id_ua_per_um"] == pytest.approx(K * over ** 2 * 1e6, rel=0.01)
        assert row["gain_v_per_v"] == pytest.approx(row["gm_id_per_v"] / LAMBDA, rel=0.01)
        assert row["ft_ghz"] == pytest.approx(row["gm_id_per_v"] * K * over ** 2 / (2 * math.pi * CGG) / 1e9, rel=0.01)


def test_rows_at_gm_id_take_the_strong_side_of_the_last_peak():
    """Leakage lifts gm/ID at the lowest gate voltages, then it dips and peaks again: rows come from past the last
    peak, so that the answer is the square law's and a PMOS sweep in negative volts reads the same."""
    gate = np.arange(0, 1.8001, 0.001)
    current, gm = square_law(gate)
    leakage = 2e-9 * np.exp(-gate / 0.02)
    rows = tables.rows_at_gm_id(gate, current + leakage, gm + leakage / 0.02, LAMBDA * current,
                                np.full_like(gate, CGG), targets=[10])
    assert rows[0]["vgs_v"] == pytest.approx(VT + 0.2, abs=1e-3)
    negative = tables.rows_at_gm_id(-gate, -current, gm, LAMBDA * current, np.full_like(gate, CGG), targets=[10])
    assert negative[0]["vgs_v"] == pytest.approx(VT + 0.2, abs=1e-3)


def test_rows_fail_without_a_strong_side():
    gate = np.arange(0, 1.0, 0.01)
    current = 1e-6 * np.exp(gate)
    with pytest.raises(tables.TableError, match="strong"):
        tables.rows_at_gm_id(gate, current, current * np.linspace(1, 30, len(gate)), current, np.full_like(gate, CGG))


def test_lengths_from_netlists(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text("* block\n.subckt block a b vdd vss\n"
                       "xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 $ width from its load\n+ l=1 nf=2\n"
                       "xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 m=4\n"
                       "* xq a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=9\n"
                       "xr a b vss sky130_fd_pr__res_high_po_1p41 l=8\n.ends\n")
    found = tables.lengths_used([netlist])
    assert found["sky130_fd_pr__nfet_01v8"] == [1.0]
    assert found["sky130_fd_pr__pfet_01v8_lvt"] == [0.35]
    assert found["sky130_fd_pr__nfet_01v8_lvt"] == [] and found["sky130_fd_pr__pfet_01v8"] == []


def test_device_without_length_fails(tmp_path):
    netlist = tmp_path / "block.sp"
    netlist.write_text("xn a b vss vss sky130_fd_pr__nfet_01v8 w=2\n")
    with pytest.raises(tables.TableError, match="without a length"):
        tables.lengths_used([netlist])


def test_inverter_delays_known_and_not_swapped():
    time = np.arange(0, 6e-9, 1e-12)
    vdd = 1.8

    def ramp(at, rising):
        shape = np.clip((time - at) / 40e-12 + 0.5, 0, 1)
        return vdd * (shape if rising else 1 - shape)

    a = np.minimum(ramp(1e-9, True), ramp(3e-9, False))
    b = np.maximum(ramp(1e-9 + 30e-12, False), ramp(3e-9 + 70e-12, True))
    rising, falling = tables.inverter_delays(time, a, b, vdd)
    assert rising == pytest.approx(70e-12, abs=1e-12)
    assert falling == pytest.approx(30e-12, abs=1e-12)
    with pytest.raises(tables.TableError, match="did not switch"):
        tables.inverter_delays(time, a, np.full_like(time, vdd), vdd)


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.read_columns(tmp_path / "sweep.txt", 5)
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep a b\n" + "".join(f"{k} 1 2\n" for k in range(20)))
    with pytest.raises(tables.TableError, match="not 5 finite"):
        tables.read_columns(path, 5)
    path.write_text(" v-sweep a b\n" + "".join(f"{k} nan 2\n" for k in range(20)))
    with pytest.raises(tables.TableError):
        tables.read_columns(path, 3)
    path.write_text(" v-sweep a b\n0 1 two\n")
    with pytest.raises(tables.TableError, match="does not parse"):
        tables.read_columns(path, 3)
