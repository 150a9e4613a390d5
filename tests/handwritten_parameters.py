# Hand-written link parameters for tests
import json
import pathlib
import sys

import numpy as np

BOLTZMANN_4KT = 4 * 1.380649e-23 * 300.0
CASES = pathlib.Path(__file__).parent / "cases"
SOURCES = ("Transmitter notes (tx_driver, measured figures at tt), Receiver front end (rx_tia, rx_ctle, "
           "figures and boost table at tt), Single-to-differential stages and slicer (rx_s2d gain and "
           "bandwidth, slicer trim and decision at tt), Deskew delay line (ck_d delay against code at tt)")

# tx_driver at tt
DRIVER_RESISTANCE = 1950.0        # RS about 1.8 kohm plus the final inverter's 150 ohm
TERMINATION_RESISTANCE = 100.0
TERMINATION_CAPACITANCE = 10.0e-12
PAD_WIRE = 20e-15                 # pad and termination wire estimates
SUPPLY = 1.8
EDGE_10_90 = 40e-12               # 26 and 24 ps from 20 to 80 %
INTERNAL_LAUNCH = 210e-12         # ck1g to the short-circuit current's 50 %: 229 ps to the loaded pad less its RC

# rx_tia, rx_ctle and rx_s2d at tt
FEEDBACK_RESISTANCE = 530.0
TIA_GAIN = 8.33                   # sets the 56.8 ohm input resistance
TIA_POLE = 1.0e9                  # core amplifier pole
INPUT_CAPACITANCE = 6.5e-12 + 49e-15   # rx_tia gate and io_esd
CTLE_GAIN = 1.16                  # out over tia_out in the transient without channel, code 0
CTLE_CORNER = 0.9e9
CTLE_POLE = 6.0e9
BOOST_DB = (0.19, 2.28, 4.10, 5.63, 6.97, 8.11, 9.14, 10.05)
S2D_GAIN = 10 ** (10.6 / 20)
S2D_BANDWIDTH = 2.3e9
RECEIVER_OFFSET = -17e-3          # code 7 at tt
TIA_TRANSCONDUCTANCE = 30e-3      # for the channel-noise term of the input-referred density

# rx_s2d's static transfer at tt: a straight line at its gain over the rails about the CTLE output's level, since
# the typed-in figures hold no compression
CTLE_OUTPUT_LEVEL = 0.9

# rx_slicer at tt: threshold at 32, mean step, range
SLICER_AT_32 = -1.37e-3
TRIM_STEP = 1.577e-3
DECISION = 213e-12

# rx_s2d coarse trim at tt: step of one unit at the slicer
COARSE_STEP = 18e-3

# rx_delay at tt; the path ahead of it is a placeholder that puts code 80 near the eye centre
DELAY_CODES = (0, 32, 64, 96, 127)
DELAY_LINE = (1396e-12, 1619e-12, 1840e-12, 2062e-12, 2277e-12)
CLOCK_AHEAD = 0.0


def ctle_branch_weight(boost_db, x=1e9 / CTLE_CORNER, pole=1e9 / CTLE_POLE):
    """High-pass weight k with |1 + k jx/(1 + jx)| / |1 + j pole| equal to the boost at 1 GHz."""
    goal = 10 ** (boost_db / 20) * abs(1 + 1j * pole)
    weights = np.linspace(0, 20, 200001)
    return weights[np.argmin(np.abs(np.abs(1 + weights * 1j * x / (1 + 1j * x)) - goal))]


def receiver(frequency, code):
    s = 2j * np.pi * frequency
    gain = TIA_GAIN / (1 + s / (2 * np.pi * TIA_POLE))
    input_impedance = FEEDBACK_RESISTANCE / (1 + gain + s * INPUT_CAPACITANCE * FEEDBACK_RESISTANCE)
    tia = -gain * input_impedance
    weight = ctle_branch_weight(BOOST_DB[code])
    corner = s / (2 * np.pi * CTLE_CORNER)
    ctle = -CTLE_GAIN * (1 + weight * corner / (1 + corner)) / (1 + s / (2 * np.pi * CTLE_POLE))
    s2d = S2D_GAIN / (1 + s / (2 * np.pi * S2D_BANDWIDTH))
    return input_impedance, tia * ctle * s2d, tia * ctle


def transfer():
    """rx_s2d's input swept over the rails and its slicer input, through the receiver's offset at the CTLE output's
    level."""
    level = np.linspace(0, SUPPLY, 181)
    return level, RECEIVER_OFFSET + S2D_GAIN * (level - CTLE_OUTPUT_LEVEL)


def noise_density(frequency):
    """Input-referred current density of the shunt-feedback stage, after eq. (1) of "A 112-Gb/s -8.2-dBm
    Sensitivity 4-PAM Linear TIA in 16-nm CMOS With Co-Packaged Photodiodes", Section II-C."""
    thermal = BOLTZMANN_4KT / FEEDBACK_RESISTANCE
    channel = BOLTZMANN_4KT * (2 * np.pi * frequency * INPUT_CAPACITANCE) ** 2 / TIA_TRANSCONDUCTANCE
    return np.sqrt(thermal + BOLTZMANN_4KT / (TIA_TRANSCONDUCTANCE * FEEDBACK_RESISTANCE ** 2) + channel)


def driver_impedance(frequency, terminated=True):
    s = 2j * np.pi * np.asarray(frequency, dtype=complex)
    shunt = s * PAD_WIRE
    if terminated:
        shunt = shunt + 1 / (TERMINATION_RESISTANCE + 1 / (s * TERMINATION_CAPACITANCE))
    return 1 / (1 / DRIVER_RESISTANCE + shunt)


def open_step(terminated=True):
    """Open-circuit pad voltage for a rising input edge, by FFT of the driver's divider, on a graded grid."""
    step, count = 1e-12, 2 ** 18
    time = np.arange(count) * step - 1e-9
    ramp = np.clip((time - INTERNAL_LAUNCH) / (EDGE_10_90 / 0.8) + 0.5, 0, 1)
    internal = SUPPLY * (0.5 - 0.5 * np.cos(np.pi * ramp))
    frequency = np.fft.rfftfreq(count, step)
    frequency[0] = 1.0
    divider = driver_impedance(frequency, terminated) / DRIVER_RESISTANCE
    derivative = np.fft.irfft(np.fft.rfft(np.diff(internal, prepend=0.0)) * divider, n=count)
    pad = np.cumsum(derivative)
    grid = np.unique(np.concatenate([np.arange(-1e-9, 2e-9, 2e-12), np.geomspace(2e-9, 200e-9, 400)]))
    return grid, np.interp(grid, time, pad)


def parameters(terminated=True):
    frequency = np.geomspace(1e6, 20e9, 241)
    impedance = driver_impedance(frequency, terminated)
    step_time, step_open = open_step(terminated)
    input_impedance = receiver(frequency, 0)[0]
    transimpedance, to_ctle = {}, {}
    for code in range(8):
        _, value, at_ctle = receiver(frequency, code)
        transimpedance[str(code)] = {"real_ohm": value.real.tolist(), "imag_ohm": value.imag.tolist()}
        to_ctle[str(code)] = {"real_ohm": at_ctle.real.tolist(), "imag_ohm": at_ctle.imag.tolist()}
    level, output = transfer()
    trim_codes = np.array([0, 16, 31, 32, 48, 63])
    clock = np.array(DELAY_LINE) + CLOCK_AHEAD
    return {
        "about": "hand-written test input, not a block simulation: design-time figures typed in from the block "
                 f"records ({SOURCES}) into simple circuit equations by tests/handwritten_parameters.py",
        "corner": "tt", "vdd": 1.8, "temp": 25,
        "made_by": "tests/handwritten_parameters.py: typed-in design-time figures at tt, not simulated"
                   + ("" if terminated else ", back-termination removed"),
        "ui_s": 5e-10,
        "driver": {
            "launch_s": INTERNAL_LAUNCH,
            "launch_definition": "ck1g rising edge to 50 % of the short-circuit pad current step",
            "step_time_origin": "ck1g rising edge",
            "step_time_s": step_time.tolist(), "step_open_v": step_open.tolist(),
            "frequency_hz": frequency.tolist(),
            "impedance_real_ohm": impedance.real.tolist(), "impedance_imag_ohm": impedance.imag.tolist(),
        },
        "receiver": {
            "frequency_hz": frequency.tolist(),
            "input_impedance_real_ohm": input_impedance.real.tolist(),
            "input_impedance_imag_ohm": input_impedance.imag.tolist(),
            "transimpedance": transimpedance,
            "transimpedance_ctle": to_ctle,
            "offset_v": RECEIVER_OFFSET,
            "noise_input_a_per_rthz": noise_density(frequency).tolist(),
        },
        "s2d": {
            "input_v": level.tolist(), "output_v": output.tolist(), "supply_v": SUPPLY,
            "definition": "a straight line at rx_s2d's gain over the rails, through the offset at the CTLE output's level",
            "quiescent_input_v": {str(code): CTLE_OUTPUT_LEVEL for code in range(8)},
            "small_signal_gain": {str(code): S2D_GAIN for code in range(8)},
        },
        "slicer": {
            "trim_codes": trim_codes.tolist(),
            "offset_v": (SLICER_AT_32 - (trim_codes - 32) * TRIM_STEP).tolist(),
            "trim_step_v": TRIM_STEP, "coarse_step_v": COARSE_STEP, "decision_s": DECISION,
        },
        "clock": {
            "delay_codes": list(DELAY_CODES), "ck_d_rise_s": clock.tolist(),
            "delay_step_s": (DELAY_LINE[-1] - DELAY_LINE[0]) / 127,
        },
    }


def write(path=CASES / "parameters_handwritten_tt.json", terminated=True):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(parameters(terminated), indent=1) + "\n")
    return path


if __name__ == "__main__":
    print(f"wrote {write(*sys.argv[1:2])}")
