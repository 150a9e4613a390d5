# Link model

The link model predicts what one wire's slicers see when both neighbours switch. It is written in NumPy in
`model/link.py` and takes every block figure from the parameters file that `model/blocks.py` writes at one corner.
The channel comes from `model/channel.py`, as the exact coupled three-line solution (the scikit-rf line with skin
and dielectric loss), not as the ladder.

## How it works

All three transmitters sit at the same end of the bus. Each is a Norton source, the open-circuit pad step through
the driver's pad admittance, in parallel with that admittance. Each receiver end is loaded by the receiver's input
impedance, which includes io_esd, so the line's own pads hold the 150 fF total less io_esd. One nodal solve of the
six ends per frequency gives the current into the victim's receiver from each of the three drivers. Near-end
crosstalk reflects from the victim's own transmitter end through the real driver admittance, so an open
back-termination shows up as extra crosstalk at the receiver. The receiver's transimpedance for the chosen CTLE
code turns that current into the differential slicer input, with the sign that the lane's crossed rx_s2d outputs
give.

The step response comes from an inverse FFT over a 128 ns window at 1 ps, and the pulse of one UI is the step
less the step one UI later. Time zero is the ck1g rising edge that launches the bit. The driver's record is
placed so that its short-circuit current crosses 50 % at `launch_s`, which is the launch that `model/blocks.py`
measures. With the back-termination the open-circuit step creeps up over tens of nanoseconds while the current
steps within the edge, so the current marks the launch. A record that has not settled is extended by one
exponential through its last third.

The statistical eye treats every victim bit and every neighbour bit as an independent ±1. At each sampling time
the sum of the other cursors has the characteristic function ∏ cos(ω c/2). Each half cursor is rounded to a
voltage lattice of 4096 steps, so the transform gives the exact lattice distribution with no ringing in its
tails, and the front end's noise is convolved in as a discrete Gaussian. The noise is the input-referred current
density integrated through the transimpedance. Clock jitter of 5 ps rms mixes the error probabilities of
neighbouring sampling times. The eye height at a BER is twice the level where a one's error probability reaches
that BER, and the width is the span of sampling times where the mid threshold meets it. The numerical floor of
the error probability is near 1e-15.

`replay` sums the pulses for exact bit sequences with no noise and no jitter, for the comparison with the
transistor lane. `sampling_phase` places the even slicer's clock, from the clock path's ck_d delays, against the
centre of the eye at 1e-12 with neighbours toggling. Even bits start on ck1g rising edges, so the phase is taken
modulo 2 UI, wrapped so that the middle delay code lies within ±1 UI.

## rx_s2d's static transfer

The receiver is linear in the model up to the CTLE output, but rx_s2d compresses the largest swings: at ff, 1.89 V,
-40 C with high passives the slicer input swings more than 2 V differential. So `replay` forms the waveform at the
CTLE output (rx_s2d's input), from `receiver.transimpedance_ctle`, and takes its swing about the code's quiescent
level through rx_s2d's static transfer, less the transfer's value at that level. It then applies the rest of the
path: the ratio of the two transimpedances, divided by the transfer's small-signal gain. That ratio is rx_s2d's
own frequency shape, which lags by about 30 degrees at 1 GHz, so you can't simply bend the linear slicer waveform.
`model/blocks.py` measures the transfer with a DC sweep of rx_s2d's input from rail to rail in 2 mV steps, in
mission mode at coarse code 16, and stores it with the quiescent level and gain at each code in the section
`s2d`. You get the linear waveform with `replay(..., linear=True)`. The statistical eye, the budget and the
training receiver stay linear, since the sum of cursors needs superposition: they choose the codes and decide near
the threshold, where the transfer's slope is its small-signal gain, but their eye heights overstate a compressed
eye. A parameters file without the `s2d` section or `receiver.transimpedance_ctle` fails to load. Loading also
fails on a transfer that is not monotonic, on a quiescent level outside the sweep, and on a gain more than 3 % off
the transfer's slope or the ratio of the transimpedances at the lowest frequency. A replay whose CTLE output
leaves a narrower sweep fails too; one from rail to rail holds a swing beyond the rails at its ends, where
rx_s2d's slope has fallen to between 1 and 13 % of its gain (the linear CTLE output leaves the rails from code 6
at ff with high passives). Make an older file again with `model/blocks.py`.

On the lane's own bit sequences the replay's eye is 18.0 % above the transistor lane's at ff, 1.89 V, -40 C with
high passives (2445 against 2071 mV at CTLE code 2; the linear replay gave 3189 mV, 54 %), and 8.0 % above at tt
(695 against 643 mV at code 3; linear 715 mV, 11.1 %). These are `signoff sim` runs of the lane bench on the
circuits of commit 46b7de5. What remains at ff is likely the CTLE's own compression: its linear output swings
0.43 V either side of its level there.

`model/training.py` samples the same pulses for the logic bench. Each call takes one 250 MHz cycle of 8 bits on
16 wires and returns the demux words five cycles later (room for a wire up to 31 bits late). The sampling time of each wire follows its delay code, so
a move of a whole UI shifts the stream as it does in the transistors. Each decision adds seeded Gaussian noise
and compares against the slicer's threshold, which is the wire's own offset plus the trim curve: the fitted step
about code 32, with the step from 31 to 32 as measured. In calibration the input is noise alone.

## Interfaces

| Call | Returns |
|---|---|
| `Link.from_parameters(path_or_dict)` | the link; a missing, garbled or inconsistent entry raises `ValueError` |
| `link.pulse(code)` | time, victim, left and right pulses at the victim's slicer input (V) |
| `link.statistical_eye(code, toggling, ber=1e-12)` | `height_v`, `width_ui`, `centre_s`, `open_s`, contours and bathtub |
| `link.xtalk_penalty_pct(code)` | eye height lost to toggling neighbours at 1e-12, in % of the quiet eye |
| `link.replay(code, victim, left, right, start_s)` | time and noiseless slicer input through rx_s2d's static transfer, the first bit launched at `start_s`; `linear=True` for the linear waveform |
| `link.pulse(code, node="ctle")` | the pulses at the CTLE output, rx_s2d's input (V) |
| `link.sampling_phase(delay_code)` | even slicer's clock minus the eye centre (s) |
| `link.budget(code)` | the figures that `make budget` prints |
| `link.without_back_termination()` | the same link with the 100 ohm and 10 pF back-termination taken off the driver's pad admittance |
| `Receiver(link, wires, seed, skew_s, offsets_v)` | the training receiver |
| `receiver.step(sent, delay_codes, trims, calibration)` | the demux words of this cycle, five cycles late |
| `receiver.eye_codes(wire)` | first and last delay code that samples inside the eye at 1e-12 |

## Link budget

`make budget CORNER=tt` prints the budget from `tests/cases/parameters_tt.json` and draws the eye and bathtub to
`doc/figures/budget_eye.png`. `make budget PARAMETERS=file.json` takes any other parameters file. The script
also prints the penalty with the back-termination removed.

The figures below are the model's at CTLE code 7 and an estimated 1e-12, from the parameters that
`model/blocks.py` measured on the schematic at each corner (`tests/cases/parameters_*.json`), with the
back-termination of 100 ohm and 10 pF. The tt column is `make budget CORNER=tt`; ss and ff come from the same
functions on those corners' files.

| Figure | tt | ss | ff |
|---|---|---|---|
| Eye height and width, neighbours quiet | 570 mV, 0.62 UI | 286 mV, 0.50 UI | 1074 mV, 0.70 UI |
| Eye height and width, neighbours toggling | 525 mV, 0.50 UI | 248 mV, 0.40 UI | 976 mV, 0.58 UI |
| Crosstalk penalty | 7.9 % | 13.3 % | 9.2 % |
| Crosstalk penalty, back-termination removed | 44.2 % | 74.9 % | 25.0 % |

These are of the narrow first stage. Code 7 is not the code the lane uses: the model chooses code 3 at tt and ff
and code 6 at ss, where its eye is larger (`doc/blocks/frontend.md`).

## Planted fault

`tests/faults/tx_driver_open_termination.patch` returns the back-termination's MIM capacitors to the pad instead
of vss, which leaves the termination open. The model bench then measures the driver without its termination. At
the codes that the model chooses, the penalty rises above the specification's 30 % at ss (34.3 %) and to 28.4 and
26.0 % at tt and ff (`signoff sim` runs of the model bench on a patched copy of commit c52b0ea), so the fault is
caught at ss.

## Limits of the model

- It is linear up to the CTLE output. The replay bends rx_s2d's swing by its static transfer, but the CTLE's own
  compression is not modelled (at ss the largest swings compress mostly in its main unit:
  Receiver front end, Figures), and rx_s2d's is not modelled in the statistical eye. The trip point of the receive
  pad against the far transmitter's mid-level and the chain's offset at codes other than the one measured are not
  modelled beyond `offset_v`.
- Rising and falling edges are taken as mirror images, and the odd slicer samples exactly one UI after the even.
- Edge wires 0 and 15 see the same line as the others, with their missing neighbour silent.
- In calibration the receiver uses `slicer.noise_v` if the parameters hold it, and otherwise the front end's
  noise at the slicer input, which overstates the noise of rx_s2d and the slicer alone.
