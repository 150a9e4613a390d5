# Receiver front end

The front end is rx_tia followed by rx_ctle, joined in rx_frontend, with io_esd at the pad. Every stage is an inverter that biases itself at its own trip point, and the stages are DC coupled.

| Subcircuit | Ports, in order |
|---|---|
| io_esd | pad vdd vss |
| rx_tia | in out vdd vss |
| rx_ctle | in out ctle2 ctle1 ctle0 vdd vss |
| rx_frontend | in out tia_out ctle2 ctle1 ctle0 vdd vss |

## rx_tia

An inverter with shunt feedback through a res_high_po resistor. The NMOS is long (5 um x 100 fingers, L = 2.25 um) so that its 6.5 pF of gate sets the input pole near 450 MHz with the 57 ohm input resistance. The PMOS is at minimum length (5 um x 73 fingers). In this kit pfet_01v8 has a threshold near 1 V from L = 0.5 um up (0.7 V at 0.15 um, 0.83 V at 0.18 um, at tt), so a long PMOS at mid-rail sits in weak inversion and passes about 15 nA/um. RF is 530 ohm at tt and A0 is near 8, which keeps the output swing near ±0.22 V for ±0.45 mA and keeps RF well under the 0.9 kohm headroom budget at ss. A longer PMOS (0.18 um) gave A0 near 18 with RF near 1 kohm, but RF at ss then reached 1.1 kohm, the output swing ±0.47 V, and the CTLE input went nonlinear.

## rx_ctle

A main transconductor of two unit inverters (NMOS 2/0.15, PMOS 2 x 5/0.15) feeds a summing node held by a shunt-feedback load of eight units and a 0.62 kohm res_high_po. Every inverter in the block is made of the same unit, so all trip points agree. The unit's trip point is within 9 mV of rx_tia's at every corner (0.902 V against 0.895 V at tt, 0.916 V against 0.907 V at ss, 0.924 V against 0.927 V at ff), so the main stage can take rx_tia's output directly. rx_tia's PMOS finger count (73) centres that difference over the corners.

The high-pass path is split into three branches weighted 2, 4 and 8 units, enabled by ctle0, ctle1 and ctle2. Each branch has its own NMOS and PMOS transconductor, each gate driven through its own cap_mim_m3_1 from the input and returned to a trip-point bias through its own res_high_po resistor. The corner of both paths is near 0.9 GHz. A branch is enabled by a switch in the source of each transconductor, at the rail, and a minimum-size keeper holds the source of a disabled transconductor at the opposite rail. At code 0 every branch is off and no high-pass current reaches the output.

The code weights the high-pass transconductance rather than moving the RC corner. A switch at mid-rail in this kit is about 10 kohm for each um of width (transmission gate, 1 um NMOS with 2 um PMOS: 9.7 kohm at tt, 10.3 kohm at ss), so a resistor string with bypass switches could not reach the 100 to 300 ohm segments that the PMOS path needs. The rail switches see a full 1.8 V gate drive. Their 25 to 40 mV source drop is copied by always-on switches in the bias replica.

The bias replica is four units with a 6.1 pF MIM decoupling cap. The coupling caps push their current into this node, which adds a low-frequency shelf whenever a branch is on: at ss and code 7 it adds 0.7 dB at 30 MHz and 1.6 dB at 100 MHz, and nothing at 1 GHz (compared with an ideal bias, a design-time script that is not kept). Doubling the replica to eight units only takes 0.4 dB off at 100 MHz for 0.33 mA more, so it stays at four. The same current is why code 0 turns the branches off instead of shorting their gates to the bias.

## Figures

From `signoff sim` of benches/match.sp and benches/ctle.sp with the real rx_s2d as load (its version with the CTLE's unit ratio, 4/8 um input switch and 2.7 kohm feedback), schematic with wire estimates:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| return_loss_db, 1 to 250 MHz | -13.3 | -12.5 | -12.1 | -10 max (target -11 at ss) |
| rin_ohm | 56.8 | 59.5 | 56.9 | 50 to 62 |
| bandwidth_mhz of rx_tia | 465 | 439 | 433 | 400 to 500 |
| boost_low_db, code 0 | 0.19 | 0.27 | 0.12 | 1 max at ss (target 0.5) |
| boost_high_db, code 7 | 10.05 | 10.88 | 8.84 | 7 min at ss (target 8) |

Boost at 1 GHz over 1 MHz for codes 0 to 7 (a design-time script that is not kept, ideal AC current into 150 fF at the pad, same netlists):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.19 | 2.28 | 4.10 | 5.63 | 6.97 | 8.11 | 9.14 | 10.05 |
| ss | 0.27 | 2.66 | 4.64 | 6.26 | 7.62 | 8.81 | 9.87 | 10.80 |
| ff | 0.12 | 1.79 | 3.36 | 4.70 | 5.98 | 7.03 | 8.01 | 8.86 |

The steps are monotonic but shrink from 2.4 dB to 0.9 dB at ss, because the code adds transconductance linearly and the boost grows as its logarithm.

io_esd capacitance at vdd/2, AC at 10 MHz to 1 GHz (a design-time script that is not kept): 48.7 fF at tt, 56.3 fF at ss, 41.2 fF at ff, with a 4 fF wire estimate.

Operating point (a design-time script that is not kept: pad with 100 fF and io_esd, real rx_s2d on its own supply):

| Corner | rx_tia | rx_ctle code 0 | rx_ctle code 7 | Trip point at the pad | out, code 0 and 7 | rx_s2d replica |
|---|---|---|---|---|---|---|
| tt | 3.24 mA | 1.08 mA | 1.93 mA | 0.895 V | 0.893, 0.897 V | 0.902 V |
| ss | 3.10 mA | 1.02 mA | 1.82 mA | 0.907 V | 0.906, 0.908 V | 0.916 V |
| ff | 4.40 mA | 1.59 mA | 2.82 mA | 0.927 V | 0.928, 0.935 V | 0.924 V |

The output differs from rx_s2d's replica trip point by -10 to +11 mV, which rx_s2d turns into a static outp - outn of -33 to +42 mV (tt -32 and -17 mV, ss -33 and -25 mV, ff +15 and +42 mV at codes 0 and 7). Its calibration does not see this offset, because calibration ties rx_s2d to its own replica. The first rx_s2d used Wp/Wn = 3 (trip point 0.861 V at tt) and saw 0.2 to 0.55 V of differential offset. It now uses the CTLE's unit.

## Transient at tt

2 Gb/s PRBS7 (254 bits, eye over the last 127) from a 0/1.8 V PWL with 60 ps edges through a 2 kohm res_high_po, into 100 fF, io_esd and rx_frontend loaded by the real rx_s2d (a design-time script that is not kept, eyes by py/eyefix.py with the waveform's mean as threshold). Transient runs are noiseless. The channel case puts channel1 (with its pads) and a copy of the transmitter's back-termination (50 ohm and 5 pF, io_esd) between the resistor and the receiver.

| Case | pad | tia_out | out |
|---|---|---|---|
| no channel, code 0 | 53 mV pp, mean 0.893 V | 442 mV pp, mean 0.911 V, eye 123 mV, 0.65 UI | 514 mV pp, mean 0.903 V, eye 159 mV, 0.73 UI |
| no channel, code 7 | 53 mV pp, mean 0.893 V | 441 mV pp, mean 0.911 V, eye 126 mV, 0.65 UI | 889 mV pp, mean 0.923 V, eye 465 mV, 0.70 UI |
| channel, code 4 | 50 mV pp, mean 0.895 V | 417 mV pp, mean 0.897 V, eye closed | 517 mV pp, mean 0.898 V, eye 193 mV, 0.72 UI |
| channel, code 7 | 50 mV pp, mean 0.894 V | 417 mV pp, mean 0.899 V, eye closed | 582 mV pp, mean 0.906 V, eye 324 mV, 0.83 UI |

Without a channel, code 7 over-equalizes (overshoot on every edge), and long runs show a spread of about ±60 mV on the settled levels, which is the tail of the bias shelf. At code 7 the mean output moves up by about 20 mV under signal, since the large high-pass branches compress unevenly.

## CTLE code for the lane

Through the project's channel1 with a copy of the transmitter's pad network (RS, 50 ohm and 5 pF back-termination, io_esd), the loss from DC to 1 GHz at tia_out is 14.8 dB at tt, 16.6 dB at ss and 13.6 dB at ff, not the 10 dB of the budget. The back-termination takes about half of the transmitter current above 600 MHz, which the budget did not count. A linear peak-distortion eye from the AC response (a design-time script that is not kept, real rx_s2d) grows with the code up to 7 at every corner (code 4, 6, 7: tt 187, 271, 305 mV; ss 107, 182, 209 mV; ff 255, 344, 381 mV), and the tt transient confirms code 7 (324 mV, 0.83 UI at out) against code 4 (193 mV, 0.72 UI). Use code 7. More boost (larger branches or a lower corner) did not raise the linear eye at ss.

## Design failures met

- A long PMOS (L = 1 to 2 um) in rx_tia carried 15 nA/um at mid-rail because pfet_01v8's threshold is near 1 V at long L. Fixed by a minimum-length PMOS and a long NMOS.
- With a 0.18 um PMOS rx_tia had RF near 1.1 kohm at ss and ±0.47 V at its output, beyond the 0.9 kohm headroom budget. Fixed by the 0.15 um PMOS (A0 near 8, RF 530 ohm).
- A main transconductor copied from rx_tia's long-NMOS inverter showed a transconductance rising from 1.74 mS at DC to 2.95 mS at 4 GHz and 5 dB of peaking near 6 GHz, from the drain charge of the 2.25 um NMOS in the quasi-static model (the same as about 95 fF from gate to drain). Fixed by building the main stage from the short unit, whose trip point tracks rx_tia's within 9 mV.
- Coupling caps returned to the bias added 1 to 2 dB of boost with the high-pass gates shorted to the bias, from the bias node's own impedance. Fixed by turning the branches off at code 0 and by a 6.1 pF decoupling cap.
- Bypass transmission gates in a resistor string changed the boost by only 0.4 dB from code 1 to 7, since their on-resistance at mid-rail (about 10 kohm·um) swamped the segments. Fixed by switching the branches at the rails.
- With a branch disabled, its transconductor's source floated between two off devices, and the code 4 transient with the channel stopped at 98 ns with a time step too small at the code source. Fixed by minimum-size keepers that hold a disabled source at the far rail. The run also completed with method=gear before the fix.
- The first MIM sizing formula was off by 1e6 and loaded rx_tia's output with nanofarads. Caught by the input resistance rising to 73 ohm.

## Not done

- Until rx_s2d existed the runs used a stand-in load of about 30 fF. Every figure above was rerun with the real cell.
- Transients ran at tt only, without noise and without neighbours. The channel transient used channel1 and a copy of the transmitter's pad network, not tx_driver itself.
- No mismatch run. The CTLE's output level relies on the unit trip points matching, and its offset against rx_s2d's replica is not trimmed by the slicer calibration.
