# Receiver front end

The front end is rx_tia followed by rx_ctle, joined in rx_frontend, with io_esd at the pad. Every stage is an inverter that biases itself at its own trip point, and the stages are DC coupled. Two unit inverters set every size, and every self-biased PMOS is pfet_01v8_lvt:

| Unit | NMOS | PMOS | Used in |
|---|---|---|---|
| Tracking unit | nfet_01v8 2/1 | pfet_01v8_lvt 0.9/0.35 | rx_tia (150 units), the CTLE's main stage (8 units) |
| Short unit | nfet_01v8 2/0.15 | pfet_01v8_lvt 3/0.35 | the CTLE's bias, high-pass branches and load, rx_s2d, rx_clk_s2d's limiting stages |

With pfet_01v8 the two thresholds add to more than 1.71 V at ss, -40 C (Vtn 0.82 V and |Vtp| 0.92 V), and a self-biased unit drew 5.7 uA there against 56 uA at ss, 125 C. The lvt PMOS keeps the short unit at 43 uA against 86 uA. nfet_01v8_lvt is not used in the front end. The tracking unit's NMOS is 1 um long so that rx_tia has gain, and the CTLE's main stage is built from the same unit, so the two trip points move together: within 7 mV at every corner and crossing, where the short unit moved by -38 to +45 mV against rx_tia.

| Subcircuit | Ports, in order |
|---|---|
| io_esd | pad vdd vss |
| rx_tia | in out vdd vss |
| rx_ctle | in out ctle2 ctle1 ctle0 vdd vss |
| rx_frontend | in out tia_out ctle2 ctle1 ctle0 vdd vss |

## rx_tia

An inverter of 150 tracking units with shunt feedback through a res_high_po resistor of 400 ohm at tt. A0 is near 8, so RF/(1+A0) is 47 ohm at tt and 35 to 63 ohm over the corners and crossings, as the resistor moves by ±15 % and A0 falls when hot. The stage draws 3.6 mA at tt, 1.6 mA at ss, -40 C and 5.3 mA at fs, 125 C. Its 2.7 pF of gate puts the input pole near 1 GHz, so the first stage is wider than the 450 MHz of the first design. The narrow first stage used 6.5 pF of long-channel gate, whose transconductance per capacitance left 114 ohm of transimpedance at 1 GHz at ss, and its input resistance rose with frequency at ss as the core slowed (see the attempts in doc/design_notes.md). The CTLE still restores the channel's loss; the model picks code 5 at tt and ss, code 4 at ff and code 7 at ss, -40 C.

## rx_ctle

A main transconductor of 8 tracking units, a DC gain near 0.7 from rx_tia's output, feeds a summing node held by a shunt-feedback load of eight short units and a 0.62 kohm res_high_po. The main stage's trip point is rx_tia's, and the load's is that of rx_s2d's replica, so the CTLE output sits within 1 mV of rx_s2d's replica at code 0 and within 5 mV at code 7 at every corner and crossing.

The high-pass path is split into three branches weighted 2, 4 and 8 short units, enabled by ctle0, ctle1 and ctle2. Each branch has its own NMOS and PMOS transconductor, each gate driven through its own cap_mim_m3_1 from the input and returned to a trip-point bias through its own res_high_po resistor. The corner of both paths is near 0.9 GHz. A branch is enabled by a switch in the source of each transconductor, at the rail, and a minimum-size keeper holds the source of a disabled transconductor at the opposite rail. At code 0 every branch is off and no high-pass current reaches the output. The rail switches are four (NMOS) and eight (PMOS) times the branch width. Their source drop is copied by always-on switches in the bias replica. With switches a quarter of that width the copied drop left the bias 25 mV above the load's trip point at fs, 125 C, which the branches at code 7 turned into -47 mV at the slicer input.

The code weights the high-pass transconductance rather than moving the RC corner. A switch at mid-rail in this kit is about 10 kohm for each um of width (transmission gate, 1 um NMOS with 2 um PMOS: 9.7 kohm at tt, 10.3 kohm at ss), so a resistor string with bypass switches could not reach the 100 to 300 ohm segments that the PMOS path needs.

The bias replica is four short units with a 6.1 pF MIM decoupling cap. The coupling caps push their current into this node, which adds a low-frequency shelf whenever a branch is on.

## Figures

From `signoff sim` runs of benches/match.sp, benches/ctle.sp and benches/chain.sp, with rx_s2d as load, schematic with wire estimates, at the locked corners and the eight crossings (these runs used the configuration with the crossings as corners that `make crossings` writes). The chain offset is the slicer-input offset at zero pad current, code 7, and the far transmitter's shift is what the middle of the far transmitter's swing, at 1.71 or 1.89 V (the worse), adds.

| Point | Return loss | Rin | rx_tia bandwidth | Boost, code 0 | Boost, code 7 | Chain offset | Far transmitter's shift |
|---|---|---|---|---|---|---|---|
| tt | -24.8 dB | 46.6 ohm | 1270 MHz | 0.23 dB | 12.6 dB | -2.8 mV | -25 mV |
| ss | -13.3 dB | 63.4 ohm | 960 MHz | 0.27 dB | 13.5 dB | -2.0 mV | -27 mV |
| ff | -14.9 dB | 34.7 ohm | 1675 MHz | 0.16 dB | 11.3 dB | -2.6 mV | +68 mV |
| ss, -40 C, 1.71 V, high | -16.4 dB | 53.0 ohm | 1072 MHz | 0.10 dB | 12.4 dB | +1.5 mV | -34 mV |
| ff, 125 C, 1.71 V, low | -20.3 dB | 56.7 ohm | 1219 MHz | 0.22 dB | 12.0 dB | -10.0 mV | +22 mV |
| ss, 125 C, 1.71 V, low | -17.5 dB | 58.1 ohm | 1168 MHz | 0.17 dB | 11.2 dB | -1.0 mV | -14 mV |
| ff, -40 C, 1.89 V, high | -18.4 dB | 39.2 ohm | 1362 MHz | 0.20 dB | 13.5 dB | -4.8 mV | +121 mV |
| sf, -40 C, 1.71 V | -21.2 dB | 49.2 ohm | 1219 MHz | 0.25 dB | 12.5 dB | +0.6 mV | -47 mV |
| sf, 125 C, 1.89 V | -20.0 dB | 53.9 ohm | 1161 MHz | 0.31 dB | 13.4 dB | -8.4 mV | -25 mV |
| fs, -40 C, 1.71 V | -22.3 dB | 42.9 ohm | 1327 MHz | 0.17 dB | 11.8 dB | +0.5 mV | +34 mV |
| fs, 125 C, 1.89 V | -17.1 dB | 60.7 ohm | 1088 MHz | 0.19 dB | 12.9 dB | -14.6 mV | +93 mV |

Operating point (a design-time script that is not kept; pad with 100 fF and io_esd, rx_s2d on its own supply), at code 0 and code 7:

| Point | rx_tia | rx_ctle, code 0 and 7 | rx_s2d | Trip point at the pad | CTLE output, code 7 | rx_s2d replica |
|---|---|---|---|---|---|---|
| tt | 3.58 mA | 1.14, 2.21 mA | 0.64 mA | 0.899 V | 0.898 V | 0.899 V |
| ss | 2.72 mA | 0.86, 1.66 mA | 0.48 mA | 0.871 V | 0.876 V | 0.877 V |
| ff | 5.22 mA | 1.71, 3.33 mA | 0.97 mA | 0.934 V | 0.921 V | 0.922 V |
| ss, -40 C, 1.71 V | 1.64 mA | 0.46, 0.89 mA | 0.25 mA | 0.834 V | 0.872 V | 0.871 V |
| ff, 125 C, 1.71 V | 4.31 mA | 1.42, 2.70 mA | 0.79 mA | 0.914 V | 0.870 V | 0.873 V |
| sf, -40 C, 1.71 V | 1.75 mA | 0.56, 1.09 mA | 0.31 mA | 0.788 V | 0.802 V | 0.802 V |
| fs, 125 C, 1.89 V | 5.27 mA | 1.71, 3.28 mA | 0.96 mA | 1.020 V | 0.987 V | 0.991 V |

The first design, of regular-threshold units and a long-channel rx_tia, drew 0.63 and 0.22 mA in rx_tia and rx_ctle at ss, -40 C and put its CTLE output 40 mV above rx_s2d's replica at ff, 125 C, 1.71 V.

Transimpedance from pad current to the slicer input (same script, code 7): 1.04 kohm at DC and 4.05 kohm at 1 GHz at tt, 0.70 and 2.15 kohm at ss, 0.59 and 1.45 kohm at ss, -40 C, 0.36 and 1.05 kohm at ss with low passives, against 1.77 and 1.58 kohm at tt and 1.73 and 1.29 kohm at ss for the first design. A DC sweep of the pad current at ff, code 4, gives +687 and -498 mV at the slicer input for -450 and +450 uA, so the largest swings compress on one side. With 12 main units (a DC gain of 1.06 instead of 0.69) the compression put the model's eye 26 % above the lane's at ff.

The far transmitter centres its swing on the middle of its own supply, and the receive pad sits at its trip point, 0.79 to 1.02 V. The difference is a current offset of up to 9 % of the signal current, which shifts the eye rather than the threshold. The lane's threshold margin holds it (226 mV at ss, -40 C with the far transmitter at 1.89 V).

## Design failures met

- A long PMOS (L = 1 to 2 um) in rx_tia carried 15 nA/um at mid-rail because pfet_01v8's threshold is near 1 V at long L. Fixed by a minimum-length PMOS and a long NMOS.
- With a 0.18 um PMOS rx_tia had RF near 1.1 kohm at ss and ±0.47 V at its output, beyond the 0.9 kohm headroom budget. Fixed by the 0.15 um PMOS (A0 near 8, RF 530 ohm).
- A main transconductor copied from rx_tia's long-NMOS inverter showed a transconductance rising from 1.74 mS at DC to 2.95 mS at 4 GHz and 5 dB of peaking near 6 GHz, from the drain charge of the 2.25 um NMOS in the quasi-static model (the same as about 95 fF from gate to drain). Fixed then by building the main stage from the short unit, whose trip point tracked that rx_tia's within 9 mV at the locked corners. The tracking unit (L = 1 um) now avoids the peaking and tracks at the crossings too.
- Coupling caps returned to the bias added 1 to 2 dB of boost with the high-pass gates shorted to the bias, from the bias node's own impedance. Fixed by turning the branches off at code 0 and by a 6.1 pF decoupling cap.
- Bypass transmission gates in a resistor string changed the boost by only 0.4 dB from code 1 to 7, since their on-resistance at mid-rail (about 10 kohm·um) swamped the segments. Fixed by switching the branches at the rails.
- With a branch disabled, its transconductor's source floated between two off devices, and the code 4 transient with the channel stopped at 98 ns with a time step too small at the code source. Fixed by minimum-size keepers that hold a disabled source at the far rail. The run also completed with method=gear before the fix.
- The first MIM sizing formula was off by 1e6 and loaded rx_tia's output with nanofarads. Caught by the input resistance rising to 73 ohm.
- The regular-threshold front end starved at ss, -40 C, 1.71 V (return loss -8.56 dB, CTLE 0.22 mA) and its chain offset reached +495 mV at fs, 125 C, 1.89 V, because rx_tia's 2.25 um NMOS and the CTLE's short unit moved their trip points apart when hot. Fixed by the lvt PMOS units and the tracking unit.
- A first redesign kept rx_tia's long NMOS (150 fingers) with lvt PMOS and a 12 ohm series resistor. It met the return loss everywhere but lost most of the high-frequency gain (model eye 88 mV at ss, -40 C). Fixed by building rx_tia from the tracking unit (doc/design_notes.md).

## Not done

- Block-level transients of the front end were not rerun for this design; the lane bench runs it at tt, ss, ff and at ss, -40 C.
- No mismatch run of the CTLE. Its output level relies on the unit trip points matching, and its offset against rx_s2d's replica is not trimmed by the slicer calibration.
