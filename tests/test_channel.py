# Coupled channel model tests
import dataclasses
import pathlib

import numpy as np
import pytest
import skrf

from measure.waves import crossings, read_wrdata
from model import channel

SWEEP = skrf.Frequency(10e6, 5e9, 500, unit="hz")
IO_ESD = 50e-15


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    line = channel.Line()
    path = channel.write_netlist(folder / "channel.sp", line, channel.fit_ladder(line), io_esd=IO_ESD)
    print(f"\nwrote {path}: channel3 {channel.element_count(path, 'channel3')} elements, "
          f"channel1 {channel.element_count(path, 'channel1')}")
    return path


@pytest.fixture(scope="module")
def ladder(netlist, tmp_path_factory):
    print("running ngspice .ac on channel3, 50 ohm ports with io_esd stand-ins")
    return channel.simulate_sparameters(netlist, "channel3", channel.port_names(3), SWEEP,
                                        tmp_path_factory.mktemp("ac"), port_capacitance=IO_ESD)


def test_loss_and_crosstalk_at_1ghz(ladder):
    figures = channel.crosstalk(ladder, 1e9)
    print(f"ladder at 1 GHz: S21 {figures['s21_db']:.2f} dB, FEXT {figures['fext_db']:.2f} dB, "
          f"NEXT {figures['next_db']:.2f} dB")
    assert figures["s21_db"] == pytest.approx(-3.0, abs=0.3)
    assert figures["fext_db"] == pytest.approx(-26.0, abs=2.0)
    assert -25.0 < figures["next_db"] < -17.0

    # both neighbours couple alike, and the line is reciprocal
    s = ladder.s
    assert np.allclose(s[:, 4, 0], s[:, 4, 2], atol=1e-6)
    assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-6)


def ladder_pulse(netlist, folder, width, edge, start, stop=8e-9):
    """channel1 transient between 50 ohm ends, with the io_esd stand-ins that bring each pad to 150 fF."""
    deck = [
        "* channel1 pulse", f".include {netlist}",
        f"v1 s 0 pulse(0 1 {start:g} {edge:g} {edge:g} {width - edge:g} 20n)",
        "rs s a 50", f"ca a 0 {IO_ESD:g}", "x1 a b 0 channel1", f"cb b 0 {IO_ESD:g}", "rl b 0 50",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:g}", "wrdata pulse.txt v(b)", ".endc", ".end", "",
    ]
    channel.run_ngspice(folder, "pulse.sp", "\n".join(deck))
    wave = read_wrdata(pathlib.Path(folder) / "pulse.txt")
    return wave["time"], wave["v(b)"]


def assert_pulse_matches_line(netlist, folder, label):
    """Ladder transient against an FFT of the scikit-rf line's S21 with its pads, not the ladder's own AC."""
    width, edge, start = 500e-12, 30e-12, 1e-9
    fine = np.linspace(0, 50e9, 2001)
    grid = fine.copy()
    grid[0] = 1e3
    s21 = channel.target_line(channel.Line(), skrf.Frequency.from_f(grid, unit="hz")).s[:, 1, 0]
    time, expected = channel.pulse_response(fine, s21, width, edge, start)

    print(f"running ngspice transient on channel1 ({label})")
    wave_time, wave = ladder_pulse(netlist, folder, width, edge, start)
    inside = time <= 8e-9
    simulated = np.interp(time[inside], wave_time, wave)
    peak = expected.max()
    error = np.abs(simulated - expected[inside]).max() / peak
    print(f"{label}: peak {simulated.max() * 1e3:.1f} mV, scikit-rf line {peak * 1e3:.1f} mV; "
          f"worst difference {error * 100:.2f} % of peak")
    assert 0.3 < peak < 0.5
    assert simulated.max() == pytest.approx(peak, rel=0.02)
    assert error < 0.03
    rise = crossings(time[inside], simulated, peak / 2)[0]
    assert rise == pytest.approx(crossings(time, expected, peak / 2)[0], abs=5e-12)


def test_pulse_matches_fft_of_line_s21(netlist, tmp_path):
    assert_pulse_matches_line(netlist, tmp_path, "ladder")


def test_doubled_resistance_fails_the_pulse_comparison(tmp_path):
    line = channel.Line()
    doubled = dataclasses.replace(line, dc_resistance=2 * line.dc_resistance,
                                  skin_resistance=2 * line.skin_resistance)
    path = channel.write_netlist(tmp_path / "doubled.sp", doubled, channel.fit_ladder(doubled), io_esd=IO_ESD)
    with pytest.raises(AssertionError):
        assert_pulse_matches_line(path, tmp_path, "ladder with doubled resistance")
    print("doubled resistance caught")


def test_ladder_follows_target(ladder):
    target = channel.target_network(channel.Line(), SWEEP)
    band = SWEEP.f <= 2e9
    for name, (i, j), tolerance in (("S21", (4, 1), 0.3), ("FEXT", (4, 0), 0.5), ("NEXT", (1, 0), 0.5)):
        difference = np.abs(ladder.s_db[:, i, j] - target.s_db[:, i, j])
        print(f"{name}: ladder against target, worst {difference[band].max():.3f} dB to 2 GHz, "
              f"{difference.max():.3f} dB to 5 GHz")
        assert difference[band].max() < tolerance


def test_modal_solution_matches_scikit_rf_line():
    line = channel.Line()
    modal = channel.target_network(line, SWEEP, lines=1)
    reference = channel.target_line(line, SWEEP)
    print(f"single line, modal against scikit-rf: {np.abs(modal.s - reference.s).max():.2e}")
    assert np.allclose(modal.s, reference.s, atol=1e-9)


def test_far_end_crosstalk_vanishes_in_homogeneous_lossless_line():
    line = dataclasses.replace(channel.Line(), dc_resistance=0.0, skin_resistance=0.0, loss_tangent=0.0,
                               inductive_coupling=0.2, capacitive_coupling=0.2, pad_capacitance=0.0)
    figures = channel.crosstalk(channel.target_network(line, SWEEP), 1e9)
    print(f"kL = kC: FEXT {figures['fext_db']:.0f} dB, NEXT {figures['next_db']:.1f} dB")
    assert figures["fext_db"] < -100
    assert figures["next_db"] > -20


def test_pulse_response_of_thru_and_delay():
    f = np.linspace(0, 200e9, 4001)
    width, edge, start, lag = 500e-12, 30e-12, 1e-9, 300e-12
    time, thru = channel.pulse_response(f, np.ones_like(f), width, edge, start)
    _, delayed = channel.pulse_response(f, np.exp(-2j * np.pi * f * lag), width, edge, start)
    print(f"thru: {thru.max():.3f} V flat, at 50 % points "
          f"{np.interp(start + edge / 2, time, thru):.3f} V")
    assert np.interp(start + width / 2, time, thru) == pytest.approx(0.5, abs=0.005)
    assert np.interp(start + edge / 2, time, thru) == pytest.approx(0.25, abs=0.01)
    assert np.interp(start + width + edge / 2, time, thru) == pytest.approx(0.25, abs=0.01)
    assert np.interp(start + width / 2 + lag, time, delayed) == pytest.approx(0.5, abs=0.005)
    assert np.interp(start + width + edge / 2 + lag, time, delayed) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(ValueError):
        channel.pulse_response(f[1:], np.ones(len(f) - 1), width, edge, start)


def test_read_ac_rejects_missing_truncated_and_garbled(tmp_path):
    names = ["v(x)", "v(y)"]
    frequency = np.array([0.0, 1e9, 2e9])
    rows = [" frequency v(x) v(x) v(y) v(y)"] + [
        f" {f:.8e} {0.5:.8e} {-0.1:.8e} {0.2:.8e} {0.0:.8e}" for f in frequency]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    assert channel.read_ac(good, names, frequency)["v(x)"][1] == pytest.approx(0.5 - 0.1j)

    cases = {
        "truncated.txt": "\n".join(rows[:-1]) + "\n",
        "cut_row.txt": "\n".join(rows[:-1] + [rows[-1][:30]]) + "\n",
        "garbled.txt": "\n".join(rows[:2] + [rows[2].replace("e+09", "x+09")] + rows[3:]) + "\n",
        "other_vectors.txt": "\n".join([rows[0].replace("v(y)", "v(z)")] + rows[1:]) + "\n",
        "empty.txt": "",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            channel.read_ac(tmp_path / name, names, frequency)
        print(f"{name}: rejected")
    with pytest.raises(ValueError):
        channel.read_ac(good, names, np.array([0.0, 1e9, 3e9]))
    with pytest.raises(FileNotFoundError):
        channel.read_ac(tmp_path / "missing.txt", names, frequency)


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel.simulate_sparameters(tmp_path / "missing.sp", "channel1", channel.port_names(1),
                                     skrf.Frequency(1e6, 1e9, 3, unit="hz"), tmp_path)


def test_pads_hold_the_total_less_io_esd(tmp_path):
    line = channel.Line()
    ladder = channel.fit_ladder(line)
    path = channel.write_netlist(tmp_path / "channel.sp", line, ladder, io_esd=30e-15)
    pads = [text.split() for text in path.read_text().splitlines() if text.startswith("cpad_")]
    assert len(pads) == 8
    assert all(float(words[3]) == pytest.approx(120e-15) for words in pads)
    with pytest.raises(ValueError):
        channel.write_netlist(tmp_path / "bad.sp", line, ladder, io_esd=200e-15)
