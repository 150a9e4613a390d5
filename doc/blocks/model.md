# Block parameters for the link model

## Design

`model/blocks.py` simulates the lane's blocks in five small ngspice decks at one corner and writes their figures to `parameters.json`, which the NumPy link model reads. Every deck instantiates the project's own circuits through the kit header and the leaf netlist that signoff hands a command bench, and includes `tx_clkdiv`, `rx_frontend` and the channel ladder (`channel1`) as the lane bench does. Sources have real edges behind a source resistance, and each block carries its next stage as load. Every figure comes from the schematic with junction areas and wire estimates.

| Deck | Circuits | Sources and loads | Figures |
|---|---|---|---|
| receiver | io_esd, rx_frontend, rx_s2d at coarse 16, two rx_slicer at trim 32 | AC current into the pad, which biases itself; one slicer evaluating (ck high) and one precharging (ck low), each q on a copy of rx_demux's data input devices | input impedance, transimpedance to the slicer inputs and to the CTLE output and the CTLE output level at CTLE codes 0 to 7, offset at code 7, noise at code 7, and noise with rx_s2d in calibration |
| s2d_transfer | rx_s2d at coarse 16, cal 0 | a DC source in the CTLE output's place, swept from 0 V to the supply in 2 mV steps; the slicers' gates draw no DC current and are left off | the differential slicer input against rx_s2d's input, rx_s2d's static transfer |
| slicer | io_esd, rx_frontend at code 7 with no pad current, rx_s2d, two rx_slicer, rx_demux data input on each q | the calibration configuration: both slicers on rx_s2d's crossed outputs through a series source that adds the search input, clocked at 1 GHz on opposite phases from pulses behind 100 ohm through two inverters of rx_delay's output sizes | threshold at fine codes 0, 16, 31, 32, 48, 63 (coarse 16) and at coarse codes 0 and 31 (fine 32), the fitted fine step and the coarse step |
| slicer_decision | the same | input 10 mV either side of the code 32 threshold, alternating every cycle for 28 cycles, timed after the first 16 | decision time |
| driver | tx_clkdiv, two tx_mux2 with a tx_driver each, a third tx_driver alone | tx_clkdiv held in reset, so only its 1 GHz buffers switch, with 105 fF on ck1g and ck1gb for the other serializers. Mux inputs come from PWL sources behind 100 ohm. One pad is open and one held at mid-rail | launch, open-circuit pad step, output impedance |
| clock | tx_clkdiv, two tx_mux2, tx_driver, channel1, io_esd, rx_frontend at code 7 (the lane bench runs it again at the code it chooses), rx_clk_s2d, rx_clkbuf, rx_delay | 1 GHz clock behind 100 ohm into tx_clkdiv. rx_clkbuf also carries copies of the 15 other lines' input stages and of rx_div's clock input. ck_d carries copies of the clock input devices of a slicer and of rx_demux, ckb_d those of a slicer | ck1g rising to ck_d rising at delay codes 0, 32, 64, 96, 127, and the fitted step |

The AC runs and `.noise` share one frequency grid, 50 points a decade from 1 MHz to 100 GHz (251 points). The grid covers whole decades because ngspice's `ac` and `noise` step a partial last decade differently. `.noise` runs without KLU, which breaks it on this machine.

The slicer is measured while clocked, behind rx_s2d and beside the other slicer, as the lane calibrates it: the
thresholds then hold the slicers' kickback into rx_s2d (about 20 mV at tt) and the chain's offset, which a slicer
behind 300 ohm did not (design review X3). The trim bias node settles over about 15 clock cycles after any change
of code, so the deck runs every code for 44 cycles (80 for the first and for the two coarse codes, whose threshold
is known only roughly) in one transient. A PWL source steps the input to the code's expected threshold, and a
search integrator in the bench moves the input against each decision, by 4 mV a cycle for the first 10 cycles of a
window (24 in a long one) and by 1 mV after. The integrator reads the sign of q late in each period (0.75 to 0.95
of it), since near its threshold the slicer resolves more than 0.45 ns after the edge at ss, -40 C. Behind rx_s2d
the decisions go round a band of about 4.5 mV, since the chain remembers its last decision, so the threshold is
the middle of the band that the input spans at the clock edges of the window's last 24 cycles. The deck fails a
code whose decisions never changed there, or whose two halves of those 24 cycles have middles more than 1.1 mV
apart, just over one search step. rx_s2d stays on the CTLE output here: with no pad current its calibration
low-pass gives the same level, and the offset bench measures what differs between the two. The thresholds are
written in the lane's terms, the added input plus the chain's offset from the receiver deck, since the replay adds
that offset to the linear waveform. The noise in calibration, with rx_s2d on its low-pass, is what the training
model adds to each decision in calibration (`slicer.noise_v`); the slicers' own sampling noise is not in it.

The clock deck runs one transient of 36 ns. The front of the path, from ck1g to the rx_clkbuf output ck_tree, needs about 18 ns to settle, mostly in rx_clk_s2d's AC coupling. The delay code steps meanwhile every 5 ns (the first window is 16 ns, since the AC-coupled receiver starts up to 10 ns after the supply at ss), and for each code the deck keeps the last edge that entered rx_delay at least 0.8 ns after the step. The rx_delay unit lines were still settling 0.45 ns after a step at ss. The delay at a code is the settled front, measured over the last three cycles, plus that code's time from ck_tree to ck_d. Full-swing probes inside rx_clk_s2d and rx_delay keep every stage of the walk from ck_d back to ck1g shorter than a clock period, so each edge is matched to the one that caused it.

## Conventions for the link model

| Key | Meaning |
|---|---|
| `driver.step_open_v` on `driver.step_time_s` | open-circuit pad voltage for a rising input edge, from 0 to the supply. Time 0 is the ck1g rising edge (50 %) at the last tx_mux2's select pin, so the launch delay is already in the step. The grid is 2 ps to 3 ns and 50 ps from there to 60 ns. The rise has two parts, a fast one of about 45 mV and the 10 ns charge of the back-termination capacitor |
| `driver.launch_s` | ck1g rising edge to 50 % of the short-circuit pad current step, pad held at mid-rail. It is for information, and adding it to `step_time_s` counts it twice |
| `driver.impedance_*_ohm` | pad output impedance with the pad held at mid-rail, the average of the input held low and held high. The two states differ by less than 0.1 ohm at 100 MHz at tt. The channel's pad capacitance is not included |
| `receiver.transimpedance[code]` | v(slicer inp) - v(slicer inn), the sign the lane's slicers see through the crossed rx_s2d outputs, per ampere into the pad. It is positive at low frequency, so a transmitted 1 (current into the pad) gives a positive slicer input |
| `receiver.transimpedance_ctle[code]` | v(out) of rx_frontend, rx_s2d's input, per ampere into the pad, in the same run as `transimpedance`; `receiver.ctle_output_v[code]` is that node with no pad current |
| `s2d.output_v` on `s2d.input_v` | rx_s2d's static transfer, the slicer input's sign as in `transimpedance`, over the rails; `quiescent_input_v[code]` and `small_signal_gain[code]` give each code's level on it and the slope there, which the model checks against the ratio of the two transimpedances at the lowest frequency. The replay passes the linear waveform at the CTLE output through it (`doc/model.md`) |
| `receiver.input_impedance_*_ohm` | v(pad) per ampere into the pad at CTLE code 7 (every code in `input_impedance_by_code`). The channel's pad capacitance is not included |
| `receiver.offset_v` | slicer input, same sign, with no pad current at code 7. It adds to the signal |
| `receiver.noise_input_a_per_rthz` | input-referred noise current density at code 7, from `.noise` of the slicer input against the pad current source. `noise_output_v_per_rthz` is the density at the slicer input |
| `slicer.offset_v` | the value of inp - inn at which the decisions split evenly, clocked at 1 GHz. q is high above it, so the link model decides 1 when its slicer input exceeds it |
| `slicer.trim_step_v` | minus the least-squares slope of `offset_v` against the code, so a higher code lowers the offset. `carry_step_v` is offset(31) - offset(32) |
| `slicer.decision_s` | ck rising (50 %) to the later of q and qb (50 %), the slower of the q rising and q falling decisions |
| `clock.ck_d_rise_s` | ck1g rising edge (50 %) at the clock mux's select pin to the ck_d rising edge that follows from it. The front end inverts, so that ck_d edge comes from the ck1g falling edge half a period later. `front_s` and `line_s` hold the two parts |
| `clock.delay_step_s` | least-squares slope of `ck_d_rise_s` against the five codes |

Times are in seconds, impedances in ohm, voltages in volts and currents in amperes. The file's first key says which corner made it, from the schematic.

## Running it

Under signoff, a command bench calls `.venv/bin/python model/blocks.py`, which reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR`, `$SIGNOFF_VDD` and `$SIGNOFF_CORNER` and writes `parameters.json` in the run folder. While you design, give the corner instead:

    .venv/bin/python model/blocks.py --corner ss

This writes the header with `benches/corner.py` and joins the leaf cells of `circuits/` into `build/blocks/ss/`. The command prints a line as each deck starts and ends, with its CPU time, then the figures below, and exits non-zero when a deck or a check fails. You need the channel first (`make channel`).

`pytest tests/test_blocks.py` checks the parsers and fits on known inputs in under a second. It does not run ngspice.

The files `tests/cases/parameters_tt.json`, `parameters_ss.json` and `parameters_ff.json` are copies of the runs below, and each says so in its first key. They are of the narrow first stage, the buffered CTLE (`doc/blocks/frontend.md`) and rx_s2d with its calibration low-pass and coarse trim (`doc/blocks/slicer.md`). The logic bench trains around them, and the lane bench takes its parameters from block simulations of the present circuits in each run. To make them again, run the command at each corner and copy `build/blocks/CORNER/parameters.json` over the case.

## Figures

Schematic, from the runs of `model/blocks.py --corner` that made the committed cases, whose header differs from signoff's only in signoff's `.option seed=1`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Receiver input resistance at 100 MHz, code 7 (ohm) | 53.7 | 67.4 | 42.5 |
| Transimpedance magnitude at 1 MHz, code 0 (ohm) | 802 | 515 | 1240 |
| Transimpedance magnitude at 1 GHz, code 0 (ohm) | 321 | 120 | 713 |
| Transimpedance magnitude at 1 MHz, code 7 (ohm) | 705 | 458 | 1064 |
| Transimpedance magnitude at 1 GHz, code 7 (ohm) | 2218 | 958 | 4115 |
| Offset at the slicer input, code 7 (mV) | 3.5 | 2.5 | 3.9 |
| Input-referred noise current, 1 MHz to 1.5 GHz (uA rms) | 3.14 | 5.05 | 2.32 |
| Noise at the slicer input, 1 MHz to 1.5 GHz (mV rms) | 5.67 | 4.39 | 6.86 |
| Noise at the slicer input in calibration, 1 MHz to 1.5 GHz (mV rms) | 1.12 | 1.20 | 1.02 |
| Slicer threshold at trim 32, coarse 16, in the lane's terms (mV) | 21.60 | 21.80 | 21.54 |
| Slicer threshold at trim 0 and 63 (mV) | 75.8, -31.5 | 88.8, -47.9 | 76.0, -28.1 |
| Fitted trim step (mV) | 1.701 | 2.156 | 1.662 |
| Step from trim 31 to 32 (mV) | 1.38 | -1.62 | 4.60 |
| Slicer threshold at coarse 0 and 31, trim 32 (mV) | 286.6, -231.9 | 260.0, -202.5 | 314.0, -262.7 |
| Coarse step, over its 30 units (mV) | 17.28 | 15.42 | 19.23 |
| Decision time, 10 mV (ps) | 205 | 282 | 143 |
| Driver launch (ps) | 217.5 | 293.4 | 166.0 |
| Driver output impedance at 100 MHz (ohm) | 106.7 -140.9j | 118.4 -125.8j | 98.5 -158.4j |
| Driver output impedance at 1 GHz (ohm) | 95.9 -14.9j | 111.0 -13.7j | 82.2 -16.5j |
| Short-circuit pad current, low and high (uA) | -465, 466 | -378, 387 | -588, 576 |
| ck1g rising to ck_d rising, code 0 (ps) | 3063 | 3883 | 2481 |
| ck1g rising to ck_d rising, code 127 (ps) | 3942 | 4961 | 3220 |
| Delay step, fitted (ps) | 6.92 | 8.51 | 5.82 |
| ck1g to ck_tree, settled (ps) | 1695 | 2069 | 1408 |
| Forwarded clock at rx_clk_s2d's input, code 7 (mV peak to peak) | 446 | 219 | 744 |
| CPU, receiver (s) | 5.1 | 5.4 | 17.0 |
| CPU, slicer (s) | 332.0 | 331.1 | 333.1 |
| CPU, slicer decision (s) | 47.5 | 41.2 | 48.6 |
| CPU, driver (s) | 10.7 | 10.2 | 12.6 |
| CPU, clock (s) | 107.7 | 105.8 | 118.7 |
| CPU, total (s) | 503.0 | 493.7 | 530.0 |

The transimpedance at 1 MHz, the sweep's lowest point, stands for its DC value. The CPU times are of ngspice alone, one thread, with the three corners run side by side beside other runs. The clock deck now runs twice in a lane run whose CTLE code is not 7, so a corner's block simulations take 9 to 11 CPU minutes, two thirds of it the slicer deck behind rx_s2d.

## What the figures show

- At ss the threshold rises by 1.62 mV from trim 31 to 32 instead of falling, so the trim is not monotonic at that carry. At ff the same step is 4.6 mV, almost three times the mean. The fine-trim widths were tuned at tt. Calibration can still land within a step or two of zero, but a search that assumes monotonic steps can stop at 31 or 32.
- The fitted trim step depends on the inputs' common mode. With inputs at 0.910 V instead of the receiver's 0.897 V, the step at tt was 1.52 mV instead of 1.62 mV, about 0.5 % a millivolt (a run of the first front end).
- The offset at the slicer input with no signal (3.5, 2.5 and 3.9 mV) is the operating point of the chain, the CTLE output against rx_s2d's transconductor. The threshold at trim 32 (about 21.6 mV at every corner) adds the slicers' kickback into rx_s2d's unequal output impedances, about 18 mV, which the calibration on the mission path nulls with the rest.
- The coarse step (17.3 mV at tt) and the fine step (1.7 mV) put the model's calibration within two codes of the transistors' at tt (`doc/blocks/slicer.md`).
- The narrow first stage puts the transimpedance at 1 GHz at code 0 at 320, 119 and 712 ohm against 802, 515 and 1240 ohm at 1 MHz; code 7 restores it to 2210, 950 and 4111 ohm. The chain's DC gain now spreads by 7.6 dB from ss to ff.
- The forwarded clock's path from ck1g to ck_tree takes more than a clock period at ss (2069 ps), so the deck's walk back along the clock probes takes its first stage, from ck1g to rx_clk_s2d's first limiter, as at least 0.3 ns long.
- The time from ck_tree to ck_d (1368 to 2247 ps at tt, 1814 to 2892 ps at ss, 1074 to 1813 ps at ff for codes 0 and 127) is 25 to 60 ps shorter than in the deskew record. Its bench loads each rx_delay output with two slicer clocks and a demux clock, while this deck carries the lane's loads, and it drives rx_clkbuf through smaller inverters.
- The input-referred noise integrates mostly at the top of the band, where the transimpedance falls. The noise at the slicer input is the better figure for an error-rate estimate.

## Design failures met

- A bisection on single decisions from the operating point gave thresholds that moved with the number of clock cycles run (45.7, 48.5 and 50.8 mV at trim 0 after 2, 4 and 8 edges, tt). The trim bias settles over about 15 cycles, hence the clocked search.
- With a 20 ps step limit the trim run stopped at ss on a time step too small. Gear integration ran but moved the thresholds by up to 4.5 mV at ff against a 5 ps run. The deck now uses trapezoidal integration with a 15 ps limit, within 0.4 mV of the 5 ps run at ff.
- Device bypass or a 25 ps step limit in the clock deck left about 3 ps of noise on the edges through the analog part of the path, so it keeps a 10 ps limit.
- At ff the driver deck's mux latch came out of the operating point holding a 1, so the open pad started high. The clock now starts high, so the latch is transparent at the operating point, and the deck fails a step that does not start at 0.
- The AC grid first ended at 20 GHz, and `noise` stepped its last partial decade differently from `ac`. The grid now ends at 100 GHz.

## Not done

- The slicer and the receiver run without mismatch, so every offset here is systematic.
- The falling pad step is not simulated. The short-circuit currents of the two states differ by 0.2 % at tt and 2 % at ss and ff.
- The receiver's noise and input impedance are at code 7 only, the lane's code.
- The figures have not yet been compared with the transistor lane.
