# Link model tests
import copy
import dataclasses
import json
import subprocess

import numpy as np
import pytest
import skrf

import handwritten_parameters
from measure.eye import eye_opening
from measure.prbs import prbs7
from model import channel, link
from model.link import Link, gaussian_q, statistical_eye_from_pulses

UI = 500e-12
EDGE = 30e-12
START = 1e-9
HANDWRITTEN = handwritten_parameters.CASES / "parameters_handwritten_tt.json"
# rx_s2d's gain in the flat blocks: the CTLE output is the slicer input over it
FLAT_GAIN = 4.0


def straight_transfer(gain=None, level=0.9):
    """rx_s2d as a straight line of the flat blocks' gain over the rails."""
    gain = FLAT_GAIN if gain is None else gain
    inputs = np.linspace(0, 1.8, 901)
    return {"input_v": inputs.tolist(), "output_v": (gain * (inputs - level)).tolist(), "supply_v": 1.8,
            "quiescent_input_v": {str(n): level for n in range(8)}, "small_signal_gain": {str(n): gain for n in range(8)}}


def flat_parameters(driver_ohm=50.0, input_ohm=50.0, transimpedance_ohm=100.0, input_farad=0.0,
                    io_esd=0.0, noise=0.0, top=50e9):
    """Ideal blocks: a 1 V linear ramp from START, flat impedances, a flat transimpedance."""
    frequency = np.linspace(0, top, 501)
    frequency[0] = 1e6
    step_time = np.array([0.0, START, START + EDGE, 20e-9])
    admittance = 1 / input_ohm + 2j * np.pi * frequency * input_farad
    impedance = 1 / admittance
    code = {"real_ohm": [transimpedance_ohm] * len(frequency), "imag_ohm": [0.0] * len(frequency)}
    to_ctle = {"real_ohm": [transimpedance_ohm / FLAT_GAIN] * len(frequency), "imag_ohm": [0.0] * len(frequency)}
    return {
        "corner": "tt", "made_by": "tests/test_link.py: ideal blocks", "ui_s": UI,
        "driver": {"launch_s": START + EDGE / 2, "step_time_s": step_time.tolist(),
                   "step_open_v": [0.0, 0.0, 1.0, 1.0], "frequency_hz": frequency.tolist(),
                   "impedance_real_ohm": [driver_ohm] * len(frequency),
                   "impedance_imag_ohm": [0.0] * len(frequency)},
        "receiver": {"frequency_hz": frequency.tolist(), "input_impedance_real_ohm": impedance.real.tolist(),
                     "input_impedance_imag_ohm": impedance.imag.tolist(),
                     "transimpedance": {str(n): copy.deepcopy(code) for n in range(8)},
                     "transimpedance_ctle": {str(n): copy.deepcopy(to_ctle) for n in range(8)},
                     "offset_v": 0.0, "noise_input_a_per_rthz": [noise] * len(frequency), "io_esd_f": io_esd},
        "s2d": straight_transfer(),
        "slicer": {"trim_codes": [0, 16, 31, 32, 48, 63], "offset_v": [0.048, 0.024, 0.0015, 0.0, -0.024, -0.0465],
                   "trim_step_v": 1.5e-3, "coarse_step_v": 10e-3, "decision_s": 2e-10},
        "clock": {"delay_codes": [0, 64, 127], "ck_d_rise_s": [1.0e-9, 1.5e-9, 2.0e-9], "delay_step_s": 7.9e-12},
    }


def lossless(coupling=0.0):
    return dataclasses.replace(channel.Line(), dc_resistance=0.0, skin_resistance=0.0, loss_tangent=0.0,
                               inductive_coupling=coupling, capacitive_coupling=coupling, pad_capacitance=0.0)


def trapezoid(time, start, width=UI, edge=EDGE):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


@pytest.fixture(scope="module")
def handwritten():
    print(f"\nbuilding the link from {HANDWRITTEN.name}")
    return Link.from_parameters(HANDWRITTEN)


def test_lossless_matched_line_gives_scaled_delayed_pulse():
    model = Link(link.load_parameters(flat_parameters()), line=lossless())
    time, victim, left, right = model.pulse(0)
    expected = trapezoid(time, START + channel.delay(model.line))
    error = np.abs(victim - expected).max()
    print(f"lossless matched: peak {victim.max():.4f} V (expect 1.000), delay "
          f"{channel.delay(model.line) * 1e12:.1f} ps, worst difference {error * 1e3:.2f} mV")
    assert victim.max() == pytest.approx(1.0, rel=0.01)
    assert error < 0.02
    assert np.abs(left).max() < 1e-6 and np.abs(right).max() < 1e-6


def test_transimpedance_scales_the_pulse():
    parameters = flat_parameters(transimpedance_ohm=200.0)
    time, victim, _, _ = Link.from_parameters(parameters, line=lossless()).pulse(3)
    print(f"transimpedance 200 ohm: peak {victim.max():.4f} V (expect 2.000)")
    assert victim.max() == pytest.approx(2.0, rel=0.01)


def test_pulses_match_fft_of_channel_sparameters():
    """Victim and far-end crosstalk against channel.py's own S-parameter FFT with 50 ohm everywhere."""
    model = Link(link.load_parameters(flat_parameters(transimpedance_ohm=50.0)))
    time, victim, left, right = model.pulse(0)
    fine = np.linspace(0, 50e9, 5001)
    grid = fine.copy()
    grid[0] = 1.0
    network = channel.target_network(channel.Line(), skrf.Frequency.from_f(grid, unit="hz"))
    names = network.port_names
    b_victim, a_victim, a_left = (names.index(name) for name in ("b_victim", "a_victim", "a_left"))
    for name, pulse, s in (("victim", victim, network.s[:, b_victim, a_victim]),
                           ("left far-end", left, network.s[:, b_victim, a_left])):
        reference_time, reference = channel.pulse_response(fine, s, UI, EDGE, START)
        expected = np.interp(time, reference_time, reference)
        window = (time > 0) & (time < 20e-9)
        extreme = expected[window][np.argmax(np.abs(expected[window]))]
        error = np.abs(pulse[window] - expected[window]).max()
        print(f"{name}: extreme {pulse[window][np.argmax(np.abs(pulse[window]))] * 1e3:.1f} mV, "
              f"S-parameter FFT {extreme * 1e3:.1f} mV, worst difference {error * 1e3:.2f} mV")
        assert error < 0.01 * abs(victim).max()
    assert left[np.argmax(np.abs(left))] < -0.05, "far-end crosstalk of a rising neighbour must be negative"
    assert np.allclose(left, right, atol=1e-9)


def crosstalk_at_peak(model):
    """Left neighbour's cursors at the victim's peak, relative to that peak: sum of magnitudes and main cursor."""
    time, victim, left, _ = model.pulse(0)
    peak = int(np.argmax(victim))
    cursors = peak + 500 * np.arange(-(peak // 500), (len(victim) - 1 - peak) // 500 + 1)
    return np.abs(left[cursors]).sum() / victim[peak], left[peak] / victim[peak]


def test_open_driver_reflects_near_end_crosstalk():
    matched = crosstalk_at_peak(Link(link.load_parameters(flat_parameters(transimpedance_ohm=50.0))))
    open_end = crosstalk_at_peak(Link(link.load_parameters(flat_parameters(driver_ohm=2000.0,
                                                                           transimpedance_ohm=50.0))))
    print(f"left neighbour's cursors at the victim's peak: sum {matched[0] * 100:.2f} % and main "
          f"{matched[1] * 100:+.2f} % matched, sum {open_end[0] * 100:.2f} % and main {open_end[1] * 100:+.2f} % "
          f"with 2 kohm drivers")
    assert matched[1] < 0, "far-end crosstalk alone is negative at the victim's peak"
    assert open_end[1] > 0.02, "near-end crosstalk reflected from an open driver is positive"
    assert open_end[0] > 3 * matched[0]


def test_gaussian_q_at_1e12():
    print(f"Q at 1e-12: {gaussian_q(1e-12):.4f}")
    assert gaussian_q(1e-12) == pytest.approx(7.0345, abs=1e-3)


def synthetic(taps, aggressor_taps=(), samples=500):
    """Pulses of flat cursors one UI long, the first at 4 UI."""
    time = (np.arange(64 * samples) - 2 * samples) * UI / samples
    victim = np.zeros(len(time))
    aggressor = np.zeros(len(time))
    for k, tap in enumerate(taps):
        victim[(4 + k) * samples:(5 + k) * samples] = tap
    for k, tap in enumerate(aggressor_taps):
        aggressor[(4 + k) * samples:(5 + k) * samples] = tap
    return time, victim, aggressor


def test_single_tap_eye_without_noise_is_the_peak():
    time, victim, _ = synthetic([0.4])
    eye = statistical_eye_from_pulses(time, victim, [], UI, noise_rms=0.0, jitter_rms=0.0)
    print(f"single tap 400 mV: height {eye['height_v'] * 1e3:.4f} mV, width {eye['width_ui']:.3f} UI")
    assert eye["height_v"] == pytest.approx(0.4, rel=1e-6)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.005)


def test_gaussian_noise_closes_the_eye_by_q_sigma():
    time, victim, _ = synthetic([0.4])
    sigma = 5e-3
    eye = statistical_eye_from_pulses(time, victim, [], UI, noise_rms=sigma, jitter_rms=0.0)
    expected = 0.4 - 2 * 7.0345 * sigma
    print(f"single tap 400 mV, 5 mV rms: height {eye['height_v'] * 1e3:.2f} mV, expect {expected * 1e3:.2f} mV")
    assert eye["height_v"] == pytest.approx(expected, abs=0.1 * sigma)


def test_intersymbol_and_crosstalk_taps_add_at_their_worst():
    time, victim, aggressor = synthetic([0.4, 0.1, -0.05], [0.02, -0.03])
    quiet = statistical_eye_from_pulses(time, victim, [], UI, 0.0, 0.0)
    toggling = statistical_eye_from_pulses(time, victim, [aggressor, -aggressor], UI, 0.0, 0.0)
    print(f"taps 400, 100, -50 mV: quiet {quiet['height_v'] * 1e3:.2f} mV (expect 250), with two aggressors "
          f"{toggling['height_v'] * 1e3:.2f} mV (expect 150)")
    assert quiet["height_v"] == pytest.approx(0.4 - 0.1 - 0.05, abs=1e-3)
    assert toggling["height_v"] == pytest.approx(0.25 - 2 * (0.02 + 0.03), abs=1e-3)
    smaller = statistical_eye_from_pulses(time, victim, [aggressor * 0.5], UI, 0.0, 0.0)
    assert smaller["height_v"] == pytest.approx(0.25 - 0.025, abs=1e-3)
    swapped = statistical_eye_from_pulses(time, victim, [aggressor, aggressor], UI, 0.0, 0.0)
    assert swapped["height_v"] == pytest.approx(toggling["height_v"], abs=1e-3)


def test_jitter_narrows_a_clean_eye():
    time, victim, _ = synthetic([0.4])
    eye = statistical_eye_from_pulses(time, victim, [], UI, noise_rms=1e-3, jitter_rms=5e-12)
    expected = (UI - 2 * 5e-12 * gaussian_q(2e-12)) / UI
    print(f"5 ps rms jitter on a flat eye: width {eye['width_ui']:.3f} UI, expect {expected:.3f} UI")
    assert eye["width_ui"] == pytest.approx(expected, abs=0.012)


def test_replay_is_the_sum_of_pulses_with_signed_crosstalk():
    model = Link(link.load_parameters(flat_parameters(transimpedance_ohm=50.0)))
    time, victim, left, right = model.pulse(0)
    zeros = np.zeros(40, np.uint8)
    single = zeros.copy()
    single[10] = 1
    history = {name: np.zeros(8, np.uint8) for name in ("victim", "left", "right")}
    stamps, base = model.replay(0, zeros, zeros, zeros, start_s=0.0, history=history)
    _, with_left = model.replay(0, zeros, single, zeros, start_s=0.0, history=history)
    _, with_victim = model.replay(0, single, zeros, zeros, start_s=0.0, history=history)
    expected_left = np.interp(stamps - 10 * UI, time, left)
    expected_victim = np.interp(stamps - 10 * UI, time, victim)
    print(f"replay: victim bit gives {np.max(with_victim - base) * 1e3:.1f} mV, left bit's extreme "
          f"{(with_left - base)[np.argmax(np.abs(with_left - base))] * 1e3:.1f} mV")
    assert np.abs((with_left - base) - expected_left).max() < 1e-6
    assert np.abs((with_victim - base) - expected_victim).max() < 1e-6
    with pytest.raises(ValueError):
        model.replay(0, zeros, zeros[:-1], zeros)
    with pytest.raises(ValueError):
        model.replay(0, zeros + 2, zeros, zeros)


def test_replay_eye_against_the_statistical_eye(handwritten):
    bits = prbs7(254)
    left = np.roll(bits, 40)
    right = 1 - np.roll(bits, 90)
    stamps, wave = handwritten.replay(7, bits, left, right, start_s=0.0)
    height, width, _, skip = eye_opening(stamps, wave, bits, UI, t_first=0.5e-9, count=200, skip_range=(-3, 3))
    quiet = handwritten.statistical_eye(7, toggling=False)
    noiseless = Link(handwritten.parameters, jitter_rms=0.0)
    noiseless.noise_rms = lambda code=None: 0.0
    worst = noiseless.statistical_eye(7, toggling=True, ber=1e-12)
    print(f"replay of 200 PRBS7 bits: {height * 1e3:.0f} mV, {width:.2f} UI (skip {skip}); noiseless worst case "
          f"{worst['height_v'] * 1e3:.0f} mV, quiet eye at 1e-12 {quiet['height_v'] * 1e3:.0f} mV")
    assert height >= worst["height_v"] - 5e-3
    assert width >= worst["width_ui"] - 0.02


def test_handwritten_link_penalty_and_back_termination(handwritten):
    penalty = handwritten.xtalk_penalty_pct(7)
    open_end = handwritten.without_back_termination().xtalk_penalty_pct(7)
    quiet = handwritten.statistical_eye(7, toggling=False)
    toggling = handwritten.statistical_eye(7, toggling=True)
    print(f"code 7: quiet {quiet['height_v'] * 1e3:.0f} mV {quiet['width_ui']:.2f} UI, toggling "
          f"{toggling['height_v'] * 1e3:.0f} mV {toggling['width_ui']:.2f} UI, penalty {penalty:.1f} %, "
          f"back-termination removed {open_end:.1f} %")
    assert 5 < penalty < 40
    assert open_end > penalty + 5


def test_back_termination_removed_from_figures_matches_recomputed_driver():
    """Taking the termination off the pad admittance equals a driver impedance of RS and wire alone."""
    terminated = Link.from_parameters(handwritten_parameters.parameters(terminated=True))
    open_figures = Link.from_parameters(handwritten_parameters.parameters(terminated=False))
    removed = terminated.without_back_termination()
    by_removal = removed.xtalk_penalty_pct(7)
    recomputed = open_figures.xtalk_penalty_pct(7)
    print(f"penalty without back-termination: {by_removal:.1f} % by removal, {recomputed:.1f} % recomputed")
    assert by_removal == pytest.approx(recomputed, abs=1.0)


def test_noise_integrates_density_through_transimpedance():
    parameters = flat_parameters(transimpedance_ohm=1000.0, noise=1e-12, top=10e9)
    model = Link.from_parameters(parameters, line=lossless())
    expected = 1e-12 * 1000.0 * np.sqrt(10e9 - 1e6)
    print(f"1 pA/rtHz over 10 GHz through 1 kohm: {model.noise_rms(0) * 1e3:.3f} mV, expect {expected * 1e3:.3f}")
    assert model.noise_rms(0) == pytest.approx(expected, rel=1e-3)


def test_sampling_phase_follows_the_clock_path(handwritten):
    centre = handwritten.eye_centre()
    parameters = copy.deepcopy(json.loads(HANDWRITTEN.read_text()))
    parameters["clock"] = {"delay_codes": [0, 64, 127],
                           "ck_d_rise_s": [centre + 2e-9 - 300e-12, centre + 2e-9 + 30e-12, centre + 2e-9 + 350e-12],
                           "delay_step_s": 5e-12}
    model = Link.from_parameters(parameters)
    phases = [model.sampling_phase(code) for code in (0, 64, 127)]
    print("sampling phase at codes 0, 64, 127: " + ", ".join(f"{phase * 1e12:.1f} ps" for phase in phases))
    assert phases[1] == pytest.approx(30e-12, abs=1e-12)
    assert phases[0] == pytest.approx(-300e-12, abs=1e-12)
    assert phases[2] == pytest.approx(350e-12, abs=1e-12)
    with pytest.raises(ValueError):
        model.sampling_phase(128)


def test_slicer_threshold_follows_trim():
    model = Link(link.load_parameters(flat_parameters()), line=lossless())
    print("threshold at 0, 31, 32, 63: " + ", ".join(f"{model.slicer_threshold(code) * 1e3:.2f} mV"
                                                    for code in (0, 31, 32, 63)))
    assert model.slicer_threshold(32) == pytest.approx(0.0)
    assert model.slicer_threshold(31) == pytest.approx(0.0015)
    assert model.slicer_threshold(33) == pytest.approx(-0.0015)
    assert model.slicer_threshold(0) == pytest.approx(0.048)


def test_budget_holds_every_figure(handwritten):
    figures = handwritten.budget(7)
    for key, value in figures.items():
        print(f"  {key}: {value}")
    assert figures["channel_s21_db_1ghz"] == pytest.approx(-3.0, abs=0.1)
    assert 0.3e-3 < figures["signal_current_dc_a"] < 0.6e-3
    assert figures["xtalk_penalty_pct"] == pytest.approx(handwritten.xtalk_penalty_pct(7))
    assert figures["toggling_height_v"] < figures["quiet_height_v"]


@pytest.mark.parametrize("damage", [
    "missing section", "missing key", "not a number", "nan", "short list", "falling frequency",
    "missing code", "no step", "negative noise", "missing trim code"])
def test_bad_parameters_fail(damage):
    parameters = flat_parameters()
    if damage == "missing section":
        del parameters["clock"]
    elif damage == "missing key":
        del parameters["receiver"]["noise_input_a_per_rthz"]
    elif damage == "not a number":
        parameters["ui_s"] = "500p"
    elif damage == "nan":
        parameters["receiver"]["transimpedance"]["3"]["real_ohm"][7] = float("nan")
    elif damage == "short list":
        parameters["driver"]["impedance_imag_ohm"].pop()
    elif damage == "falling frequency":
        parameters["receiver"]["frequency_hz"][5] = 0.0
    elif damage == "missing code":
        del parameters["receiver"]["transimpedance"]["7"]
    elif damage == "no step":
        parameters["driver"]["step_open_v"] = [0.0] * 4
    elif damage == "negative noise":
        parameters["receiver"]["noise_input_a_per_rthz"][0] = -1.0
    elif damage == "missing trim code":
        parameters["slicer"]["trim_codes"] = [0, 16, 30, 33, 48, 63]
    with pytest.raises(ValueError) as error:
        link.load_parameters(parameters)
    print(f"{damage}: {error.value}")


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        Link.from_parameters(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(HANDWRITTEN.read_text()[:5000])
    with pytest.raises(ValueError):
        Link.from_parameters(garbled)
    print("missing and garbled files rejected")


def same_values(fresh, committed, path="", tolerance=1e-12):
    """Paths where two JSON trees differ, numbers compared to a relative tolerance."""
    if isinstance(fresh, dict) and isinstance(committed, dict):
        if fresh.keys() != committed.keys():
            return [f"{path}: keys {sorted(fresh.keys() ^ committed.keys())}"]
        return [miss for key in fresh for miss in same_values(fresh[key], committed[key], f"{path}.{key}", tolerance)]
    if isinstance(fresh, list) and isinstance(committed, list):
        if len(fresh) != len(committed):
            return [f"{path}: {len(fresh)} items against {len(committed)}"]
        return [miss for index, (a, b) in enumerate(zip(fresh, committed))
                for miss in same_values(a, b, f"{path}[{index}]", tolerance)]
    numbers = (int, float)
    if isinstance(fresh, numbers) and isinstance(committed, numbers) and not isinstance(fresh, bool):
        return [] if abs(fresh - committed) <= tolerance * max(abs(fresh), abs(committed)) else [f"{path}: {fresh} against {committed}"]
    return [] if fresh == committed else [f"{path}: {fresh!r} against {committed!r}"]


def test_same_values_sees_a_change_and_forgives_rounding():
    assert same_values({"a": [1.0, 2.0]}, {"a": [1.0, 2.0 * (1 + 1e-15)]}) == []
    assert same_values({"a": [1.0, 2.0]}, {"a": [1.0, 2.0 * (1 + 1e-9)]}) != []
    assert same_values({"a": [1.0, 2.0]}, {"a": [1.0]}) != []
    assert same_values({"a": "x"}, {"b": "x"}) != []


# The file was written with another NumPy, which rounds the last digit differently in places.
def test_handwritten_file_is_current(tmp_path):
    fresh = handwritten_parameters.write(tmp_path / "fresh.json")
    misses = same_values(json.loads(fresh.read_text()), json.loads(HANDWRITTEN.read_text()))
    assert not misses, misses[:5]
    assert next(iter(json.loads(HANDWRITTEN.read_text()))) == "about"
    print(f"{HANDWRITTEN.name} matches its generator")


def termination_nets(path):
    """Nets on the far side of tx_driver's back-termination capacitors."""
    lines = [text.split() for text in path.read_text().splitlines() if text.startswith("xct")]
    if not lines:
        raise ValueError(f"{path}: no back-termination capacitors")
    return {words[2] for words in lines}


def test_open_termination_fault_leaves_the_pad_unterminated(tmp_path):
    root = handwritten_parameters.CASES.parents[1]
    patch = root / "tests/faults/tx_driver_open_termination.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy_root = tmp_path / "copy"
    (copy_root / "circuits").mkdir(parents=True)
    (copy_root / "circuits/tx_driver.sp").write_text((root / "circuits/tx_driver.sp").read_text())
    print("applying tests/faults/tx_driver_open_termination.patch to a copy")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy_root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    intact = termination_nets(root / "circuits/tx_driver.sp")
    broken = termination_nets(copy_root / "circuits/tx_driver.sp")
    print(f"termination capacitors return to {sorted(intact)} intact, {sorted(broken)} with the fault")
    assert intact == {"vss"}
    assert "vss" not in broken


def test_launch_places_the_pulse_whatever_the_record_origin():
    model = Link(link.load_parameters(flat_parameters()), line=lossless())
    moved = flat_parameters()
    moved["driver"]["step_time_s"] = (np.array(moved["driver"]["step_time_s"]) + 3e-9).tolist()
    later = flat_parameters()
    later["driver"]["launch_s"] += 100e-12
    _, victim, _, _ = model.pulse(0)
    _, victim_moved, _, _ = Link(link.load_parameters(moved), line=lossless()).pulse(0)
    time, victim_later, _, _ = Link(link.load_parameters(later), line=lossless()).pulse(0)
    shift = crossing_time(time, victim_later) - crossing_time(time, victim)
    print(f"record moved by 3 ns: largest change {np.abs(victim_moved - victim).max() * 1e3:.3f} mV; "
          f"launch 100 ps later moves the pulse by {shift * 1e12:.1f} ps")
    assert np.abs(victim_moved - victim).max() < 1e-3
    assert shift == pytest.approx(100e-12, abs=1e-12)


def crossing_time(time, pulse):
    after = int(np.argmax(pulse >= pulse.max() / 2))
    return np.interp(pulse.max() / 2, pulse[after - 1:after + 1], time[after - 1:after + 1])


def test_inverting_receiver_keeps_the_eye_and_flips_the_pulse():
    upright = Link(link.load_parameters(flat_parameters()), line=lossless(0.05))
    inverted = Link(link.load_parameters(flat_parameters(transimpedance_ohm=-100.0)), line=lossless(0.05))
    _, victim, left, _ = upright.pulse(0)
    _, victim_inverted, left_inverted, _ = inverted.pulse(0)
    eye = upright.statistical_eye(0, toggling=True)
    eye_inverted = inverted.statistical_eye(0, toggling=True)
    print(f"inverting receiver: peak {victim_inverted.min() * 1e3:.0f} mV against {victim.max() * 1e3:.0f} mV, "
          f"eye {eye_inverted['height_v'] * 1e3:.1f} against {eye['height_v'] * 1e3:.1f} mV")
    assert np.allclose(victim_inverted, -victim) and np.allclose(left_inverted, -left)
    assert eye_inverted["polarity"] == -1 and eye["polarity"] == 1
    assert eye_inverted["height_v"] == pytest.approx(eye["height_v"], rel=1e-6)


def test_unsettled_step_is_extended_by_its_exponential():
    time = np.linspace(0, 20e-9, 2001)
    value = 1.8 * (1 - 0.975 * np.exp(-time / 10e-9))
    extended_time, extended, final = link.settle_step(time, value)
    print(f"step cut at two time constants: final {final:.4f} V (expect 1.8000), record to "
          f"{extended_time[-1] * 1e9:.0f} ns")
    assert final == pytest.approx(1.8, rel=1e-3)
    assert extended_time[-1] > 200e-9
    with pytest.raises(ValueError):
        link.settle_step(time, 1.8 * time / time[-1])


# Worst-case eye by peak distortion
def test_worst_case_eye_known_pulse():
    """Cursors 0.1 before the main and -0.3, -0.1 and 0.05 after it leave 1.0 - 0.55; the main UI peaks at its
    fourth sample, the best phase, and either polarity of the pulse gives the same height."""
    per_ui = 10
    cursors = [0.0, 0.1, None, -0.3, -0.1, 0.05, 0.0]
    main = 1.0 - 0.5 * np.abs(np.arange(per_ui) - 3) / per_ui
    pulse = np.concatenate([main if value is None else np.full(per_ui, value) for value in cursors])
    for sign in (1, -1):
        height, phase = link.worst_case_eye(sign * pulse, per_ui)
        assert height == pytest.approx(1.0 - 0.55)
        assert phase == 3


def test_worst_case_eye_garbled_pulse_fails():
    with pytest.raises(ValueError, match="two UI"):
        link.worst_case_eye(np.ones(15), 10)
    with pytest.raises(ValueError, match="not finite"):
        link.worst_case_eye(np.r_[np.ones(15), np.nan, np.ones(10)], 10)
