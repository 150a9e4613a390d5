# Receiver front end

The front end is rx_tia followed by rx_ctle, joined in rx_frontend, with io_esd at the pad. rx_tia is a deliberately narrow shunt-feedback stage: its closed-loop bandwidth is 491 MHz at tt and its transimpedance at 1 GHz is 8.4 dB below DC on the extracted layout, so that with the channel's 3 dB the pair loses about 11 dB at 1 GHz. rx_ctle restores it. This is the low-bandwidth first stage with bandwidth-recovering CTLEs of "A 112-Gb/s -8.2-dBm Sensitivity 4-PAM Linear TIA in 16-nm CMOS With Co-Packaged Photodiodes" (Patel, Sharif-Bakhtiar and Chan Carusone, IEEE JSSC 2022), Section II-C, with the inverter stages of its Section IV. Every stage is an inverter that biases itself at its own trip point, and the stages are DC coupled. Two unit inverters set every size, and every self-biased PMOS is pfet_01v8_lvt:

| Unit | NMOS | PMOS | Used in |
|---|---|---|---|
| Tracking unit | nfet_01v8 2/1, two 1 um fingers on one drain | pfet_01v8_lvt 0.9/0.35 | rx_tia (200 units), the CTLE's input buffer (4 units) |
| Short unit | nfet_01v8 2/0.15 | pfet_01v8_lvt 3/0.35 | the CTLE's buffer load, main stage, bias, high-pass branches and load, rx_s2d, rx_clk_s2d's limiting stages |

With pfet_01v8 the two thresholds add to more than 1.71 V at ss, -40 C (Vtn 0.82 V and |Vtp| 0.92 V), and a self-biased unit drew 5.7 uA there against 56 uA at ss, 125 C. The lvt PMOS keeps the short unit at 43 uA against 86 uA. nfet_01v8_lvt is not used in the front end. The tracking unit's NMOS is 1 um long so that rx_tia has gain, and the CTLE's input buffer is built from the same unit, so the two trip points move together at every corner and crossing.

| Subcircuit | Ports, in order |
|---|---|
| io_esd | pad vdd vss |
| rx_tia | in out vdd vss |
| rx_ctle | in out ctle2 ctle1 ctle0 vdd vss |
| rx_frontend | in out tia_out ctle2 ctle1 ctle0 vdd vss |

rx_frontend is the block that is drawn. Every bench simulates its extraction (see Layout below), so the figures in
this record are from the extracted block unless a table says schematic.

## rx_tia

The pad reaches rx_tia's gate through a 17 ohm series resistor (six res_high_po_5p73 pieces in parallel). At the gate sit 6.3 pF of cap_mim_m3_1 (four 28 by 28 um plates), the core of 200 tracking units and the feedback resistor, a res_high_po_1p41 of 390 ohm at tt (l = 0.51 um, since at 0.5 um the kit's generator draws a body under Magic's minimum width). The stage draws 4.6 mA at tt. The plates were 30 by 30 um until the block was drawn: the extraction added about 0.3 pF at the gate, its Miller share included, and 0.15 pF at rx_tia's output, which took the stage to 444 MHz and 9.2 dB at 1 GHz at tt, outside the loss row, so the plates shrank until the extraction gave 491 MHz.

The two rows on the first stage hold only if the response falls like one pole up to 1 GHz. Its two closed-loop poles add up to the open-loop ones, so the core's own pole with its real load must sit at 2 GHz or more: it is 2.50 GHz at tt and 1.88 GHz at ss on the extraction (3.41 and 2.50 GHz on the schematic). Two things put it there. The CTLE no longer hangs its coupling caps and main stage on rx_tia's output, which now sees only the CTLE's four-unit input buffer (about 60 fF), and each tracking unit's NMOS is two fingers that share a drain, which halves the drain junction that dominated the output capacitance. The input pole is then set by capacitance: the MIM plates with the core's gate and the wiring give 7.84 pF at the gate at 100 MHz at tt, Miller share included.

The core works deep in strong inversion, and the device tables (`make tables`, `doc/tables/devices_tt.csv` of
c55a4a8, from the kit's models at tt, one finger at a drain of 0.9 V) show what that costs. The NMOS, nfet_01v8 at
L = 1 um, sits at about 6.0 per volt: the row at 6 gives 11.7 uA a um, an intrinsic gain of 80 and an fT of 2.0 GHz.
The PMOS, pfet_01v8_lvt at L = 0.35 um, sits at about 3.3 per volt, between the rows at 3 (32.5 uA a um, fT 6.9 GHz)
and 4 (16.9 uA a um). The same gm at half the current needs twice the gm/ID: the row at 12 for the NMOS (2.58 uA a
um, fT 0.97 GHz) means 2.3 times the width, and about 6.6 per volt for the PMOS (between the rows at 6, 6.34 uA a um,
and 8, 3.06 uA a um) about 2.6 times. The wider gates could take the place of part of the 6.3 pF of MIM at the
gate, but the core's fT halves, and its pole with its load must stay at 2 GHz or more. That resizing is not built
(design review Z3).

The input resistance at DC is (RF + ro)/(1 + gm ro), and 1/gm of the core is most of it. With a fixed capacitance the input pole moves as 1/Rin, and at ss the reactance left at 250 MHz is what fails the match first. At a fixed tt bandwidth that reactance scales with the input resistance, so the core is 200 units, which holds the resistance at the gate to 37.7 ohm at tt and 51.4 ohm at ss, and the series resistor at the pad restores the real part to near 50 ohm at 250 MHz. It is also the secondary resistor of the pad's ESD path, between the kit diodes and the gate. The input resistance seen at the pad is the sum, 55 ohm at tt and 71 ohm at ss.

Figures of the first stage from `benches/tia.sp` (`make tia`; no row takes its figures, but `signoff run` prints them) and `benches/match.sp`, from `signoff sim` runs of commit 1a5e136 on the extracted rx_frontend and, for comparison, on its schematic, which has no wire loads now that the block is drawn. The previous wide stage (commit 839d219, 150 units, no MIM, no series resistor, schematic with wire estimates) was run through the same decks in a design-time run:

| Figure | Extracted, tt | ss | ff | Schematic, tt | ss | ff | Previous stage, tt |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth, pad current to rx_tia's output | 491 MHz | 340 MHz | 685 MHz | 528 MHz | 362 MHz | 744 MHz | 1270 MHz |
| Transimpedance at 1 GHz below DC | 8.4 dB | 12.2 dB | 5.4 dB | 7.3 dB | 10.8 dB | 4.7 dB | 0.8 dB |
| Peaking above DC | none | none | none | none | none | none | 0.8 dB |
| RF | 395 ohm | 456 ohm | 340 ohm | 395 ohm | 456 ohm | 340 ohm | 462 ohm |
| Voltage gain from gate to output, loaded | 9.4 | 7.8 | 11.0 | 9.4 | 7.9 | 11.0 | 8.9 |
| Input resistance at the gate | 37.8 ohm | 51.6 ohm | 28.2 ohm | 37.8 ohm | 51.5 ohm | 28.3 ohm | 46.6 ohm |
| Input resistance at the pad | 55.1 ohm | 71.6 ohm | 43.1 ohm | 55.1 ohm | 71.6 ohm | 43.1 ohm | 46.6 ohm |
| Capacitance at the gate, 100 MHz | 7.84 pF | 8.54 pF | 7.38 pF | 7.53 pF | 8.20 pF | 7.07 pF | inductive (about 2.7 pF of gate) |
| Core pole with its load, gate held | 2.50 GHz | 1.88 GHz | 3.45 GHz | 3.41 GHz | 2.50 GHz | 4.85 GHz | 0.59 GHz |
| Input-referred noise, 100 MHz | 9.2 pA/rtHz | 11.7 pA/rtHz | 7.8 pA/rtHz | 9.1 pA/rtHz | 11.4 pA/rtHz | 7.7 pA/rtHz | 6.9 pA/rtHz |
| Input-referred noise, 1 GHz | 54 pA/rtHz | 82 pA/rtHz | 37 pA/rtHz | 52 pA/rtHz | 78 pA/rtHz | 35 pA/rtHz | 16 pA/rtHz |
| Input-referred noise, 1 MHz to 1 GHz | 1.04 uA rms | 1.56 uA rms | 0.71 uA rms | 0.98 uA rms | 1.48 uA rms | 0.68 uA rms | 0.34 uA rms |

The schematic of the drawn block misses the bandwidth row at tt (528 MHz against 380 to 520 MHz): its plates are sized for the extraction, which is what signoff judges.

The noise is from `.noise` without KLU, with ideal current drive into the pad's 100 fF and io_esd and the front end loaded by rx_s2d. A stage whose input resistance is held near 50 ohm for the match can only be made narrow by capacitance, so the core's voltage noise times the input capacitance's admittance sets the noise at high frequency. The narrow stage therefore costs input-referred noise: 1.04 uA rms to 1 GHz at tt against 450 uA of signal current, about three times the wide stage's. It does not buy a larger RF here, because the core's ro, not RF, is most of the numerator of the input resistance.

## rx_ctle

The CTLE's input buffer is a transconductor of four tracking units into a shunt-feedback load of 12 short units and a 2.1 kohm res_high_po, with a gain near 1.7 at tt. Its output (`drive`) sits at the short unit's trip point, and it carries the main stage and every coupling cap, so rx_tia's output sees only the buffer's gate. The main transconductor is one short unit from `drive`, which with the 14 high-pass units gives the boost. It feeds a summing node held by a shunt-feedback load of eight short units and a 0.62 kohm res_high_po. The load's trip point is that of rx_s2d's replica.

The high-pass path is split into three branches weighted 2, 4 and 8 short units, enabled by ctle0, ctle1 and ctle2. Each branch has its own NMOS and PMOS transconductor, each gate driven through its own cap_mim_m3_1 from `drive` and returned to a trip-point bias through its own res_high_po resistor. The corner of both paths is near 0.9 GHz. A branch is enabled by a switch in the source of each transconductor, at the rail, and a minimum-size keeper holds the source of a disabled transconductor at the opposite rail. At code 0 every branch is off and no high-pass current reaches the output. The rail switches are four (NMOS) and eight (PMOS) times the branch width. Their source drop is copied by always-on switches in the bias replica. With switches a quarter of that width the copied drop left the bias 25 mV above the load's trip point at fs, 125 C, which the branches at code 7 turned into -47 mV at the slicer input.

The code weights the high-pass transconductance rather than moving the RC corner. A switch at mid-rail in this kit is about 10 kohm for each um of width (transmission gate, 1 um NMOS with 2 um PMOS: 9.7 kohm at tt, 10.3 kohm at ss), so a resistor string with bypass switches could not reach the 100 to 300 ohm segments that the PMOS path needs.

The bias replica is four short units with a 6.1 pF MIM decoupling cap. The coupling caps push their current into this node, which adds a low-frequency shelf whenever a branch is on.

The boost at code 7 is 17.5 dB at tt, 17.3 dB at ss and 16.6 dB at ff on the extraction (18.1, 18.5 and 16.9 dB on the schematic), and it was 16.8 to 19.0 dB at every crossing on the schematic with wire estimates (`make crossings` of f4251a8); at code 0 it is 0.7 dB or less everywhere. Against 14 high-pass units the single main unit puts the CTLE's zero near 70 MHz at code 7, so much of that boost is a shelf that starts well below the narrow stage's pole. On the extraction the model chooses code 4 at tt, ss and ss, -40 C and code 3 at ff (clean-clone CI of bca4a5f).

## Layout

`layout/rx_frontend.tcl` draws the block in batch Magic (`make layout`). It places the kit's device generators in
loops, straps them on its own metal, flattens the result and labels every port on met2 in the schematic's order.
rx_tia takes the left 136 um and rx_ctle the right 119 um of a block 259.4 by 60.0 um (15,562 um², the area that
signoff's LVS reports), 4 um apart. tia_out crosses the gap on one met2 jog from rx_tia's output arm to the CTLE's
input buffer, which sits at the CTLE's left edge. vss runs along the bottom edge and vdd along the top on met1 and
met2.

![rx_frontend layout](../figures/frontend_layout.png)

In rx_tia the 400 NMOS fingers (1/1 um) stand in four rows of two 50-finger devices and the 200 PMOS fingers
(0.9/0.35 um) in one row of two 100-finger devices. Each half row's drain bar ends on one vertical met2 spine
between the halves, 15 um long, with the feedback resistor beside it, so tia_out's wiring stays short. The four
input MIMs stand in a row beside the array, each joined to the NMOS gate bars by its own via stack, and the six
series resistors sit at the input on the left. In rx_ctle the NMOS hang from the vss rail and the PMOS from the vdd
rail, column by column (input buffer, drive, main stage, the three branches, load, bias, code inverters), with
horizontal met1 tracks between the rows and the resistors standing above them. The 6.1 pF bias cap is eight
20 by 18.9 um MIM units over the NMOS row, since one unit stops at 30 um, and the coupling caps stand in a row over
the PMOS.

| Port | Layer | Where |
|---|---|---|
| in | met2 | left edge, 44.4 to 44.9 um up |
| out, ctle2, ctle1, ctle0 | met2 | right edge, 13.05 to 17.55 um up |
| tia_out | met2 | the jog between the two halves, x 137.5 to 138.0 um |
| vdd | met2 over met1 | top rail of rx_tia, joined to rx_ctle's across the gap |
| vss | met2 over met1 | bottom rail, full width |

Extraction is capacitance only. Capacitance of each node from Magic's extraction (`signoff extract
signoff/rx_frontend.toml` of commit 1a5e136), summed over every capacitor that touches the node with the MIM devices
left out, against the wire estimates of the schematic that it replaces:

| Node | Wire estimate | Extracted | Largest parts |
|---|---|---|---|
| in, pad side of the series resistor | 4 fF | 12 fF | 6.4 fF to the gate |
| rx_tia's gate | 10 fF | 538 fF | 452 fF to vss, 49 fF to tia_out |
| tia_out | 18 fF (8 in rx_tia, 10 in rx_ctle) | 155 fF | 69 fF to vss, 49 fF to the gate, 33 fF to vdd |
| buffer_sum | 4 fF | 39 fF | |
| drive | 10 fF | 110 fF | 36 fF to vss, 23 fF to vdd, 12 fF to gate_p2 |
| sum | 10 fF | 84 fF | 40 fF to vss |
| out | 6 fF | 25 fF | 14 fF to vss |
| bias | 6 fF | 348 fF | 324 fF to vss, mostly its met4 bar under the bias cap (held by 6.1 pF) |

tia_out's 155 fF is about the 150 fF that the design review found the first stage's rows could carry, and its
49 fF to the gate, which the core's gain of 9.4 multiplies, is most of what the extraction added at the gate.
Magic also puts a capacitor between the plates of each MIM beside the MIM device (69 fF for a lone 28 um MIM in a
design-time extraction), which the kit's MIM model already holds, so about 276 fF of the gate's figure is counted
twice and the extracted stage is about 3 % narrower than the silicon would be. drive and sum carry 8 to 11 times
their estimates, mostly from the coupling caps' shared plate and from the sum track under the bias cap's plate; the
boost stays above 16.5 dB at every locked corner.

Magic extracts every finger as a device, 807 devices in all, which made a slicer deck with one front end 4.4 times
slower in a design-time run with the schematic's units written out one by one. The benches of the project's and
the crossings configurations therefore simulate `build/layout/rx_frontend.spice`, which `layout/merge_fingers.py`
writes from `signoff extract`'s netlist with each set of parallel fingers of one size and connection as one device
(`m` and `mult`, so the kit's mismatch scales as for the schematic's units) and every capacitor kept. signoff holds
that netlist to the schematic and to Magic's own capacitance in each run. It gave the same match figures as Magic's
netlist to five digits at tt (491.4 MHz, 8.4213 dB). The block's own configuration, `signoff/rx_frontend.toml`,
runs its row on Magic's netlist as it is.

## Figures

From `signoff sim` runs of benches/match.sp, benches/tia.sp, benches/ctle.sp and benches/chain.sp on the extracted
rx_frontend, with rx_s2d as load: the locked corners on commit 1a5e136 through the project's configuration, the
eight crossings on commit bca4a5f, whose layout and circuits are the same, through the configuration that
`benches/crossings.py` writes (each bench once, no mismatch). Rin at
the pad includes the 17 ohm series resistor. The chain offset is the slicer-input offset at zero pad current, code
7, and the far transmitter's shift is what the middle of the far transmitter's swing adds, with the far
transmitter at 1.71 V (1.89 V at ss, -40 C).

| Point | Return loss | Rin at the pad | Rin at the gate | rx_tia bandwidth | Loss at 1 GHz | Core pole | Boost, code 0 | Boost, code 7 | Chain offset | Far transmitter's shift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -16.4 dB | 55.1 ohm | 37.8 ohm | 491 MHz | 8.4 dB | 2.50 GHz | 0.45 dB | 17.5 dB | -3.5 mV | +21 mV |
| ss | -12.5 dB | 71.6 ohm | 51.6 ohm | 340 MHz | 12.2 dB | 1.88 GHz | -0.63 dB | 17.3 dB | -2.6 mV | -14 mV |
| ff | -17.0 dB | 43.1 ohm | 28.2 ohm | 685 MHz | 5.4 dB | 3.45 GHz | 0.67 dB | 16.6 dB | -5.5 mV | +62 mV |
| ss, -40 C, 1.71 V, high | -14.4 dB | 63.3 ohm | 44.0 ohm | 410 MHz | 10.9 dB | 1.87 GHz | -0.63 dB | 17.4 dB | +0.4 mV | -14 mV |
| ff, 125 C, 1.71 V, low | -14.4 dB | 60.7 ohm | 45.3 ohm | 428 MHz | 8.9 dB | 2.88 GHz | 0.52 dB | 16.4 dB | -8.3 mV | +14 mV |
| ss, 125 C, 1.71 V, low | -14.3 dB | 62.3 ohm | 46.9 ohm | 452 MHz | 9.3 dB | 2.09 GHz | 0.51 dB | 16.2 dB | -1.3 mV | -5 mV |
| ff, -40 C, 1.89 V, high | -17.3 dB | 51.5 ohm | 32.1 ohm | 496 MHz | 8.0 dB | 3.20 GHz | 0.15 dB | 18.3 dB | -11.6 mV | +148 mV |
| sf, -40 C, 1.71 V | -16.0 dB | 57.1 ohm | 40.0 ohm | 482 MHz | 8.8 dB | 2.24 GHz | 0.37 dB | 17.9 dB | +0.1 mV | -22 mV |
| sf, 125 C, 1.89 V | -14.8 dB | 60.9 ohm | 43.1 ohm | 424 MHz | 9.4 dB | 2.52 GHz | 0.42 dB | 17.7 dB | -7.8 mV | +17 mV |
| fs, -40 C, 1.71 V | -17.3 dB | 52.5 ohm | 35.4 ohm | 531 MHz | 7.9 dB | 2.44 GHz | 0.43 dB | 17.1 dB | -1.3 mV | +28 mV |
| fs, 125 C, 1.89 V | -13.0 dB | 67.3 ohm | 49.5 ohm | 354 MHz | 10.5 dB | 2.72 GHz | 0.03 dB | 17.1 dB | -15.1 mV | +71 mV |

The first stage's locked rows hold at tt (491 MHz, 8.4 dB), where the specification gives its nominal figures. Over
the crossings its bandwidth spans 354 to 531 MHz and its loss 7.9 to 10.9 dB, with no peaking anywhere, and the
core's pole with its load stays at 1.87 GHz or more. The return loss is -12.5 dB or better at all eleven points,
worst at ss and at fs, 125 C, and the boost at code 7 is 16.2 dB or more. Before the block was drawn, the schematic
with wire estimates and 30 um plates (commit c52b0ea and `make crossings` of d842c53) gave 479, 326 and 681 MHz and
8.2, 11.8 and 5.3 dB at tt, ss and ff, 345 to 521 MHz over the crossings, return loss -12.4 dB or better and 16.8 to
19.0 dB of boost at code 7.

The forwarded clock at rx_clk_s2d's input swings 446, 219 and 744 mV at tt, ss and ff at code 7 (block simulations). At the lanes' own codes it swings 243 mV at tt (code 3), 193 mV at ss (code 6) and 204 mV at ss, -40 C (code 7); the smallest seen is 83 mV, at ss with low passives at code 5 (`make crossings`, lane). rx_clk_s2d still limits it to full swing there, and the lane carried its bits without error. That is the amplitude for the clock's mismatch run.

Operating point (a design-time run that is not kept; pad with 100 fF and io_esd, each block on its own supply), at code 0 and code 7:

| Point | rx_tia | rx_ctle, code 0 and 7 | rx_s2d | Trip point at the pad | CTLE output, code 7 | rx_s2d replica |
|---|---|---|---|---|---|---|
| tt | 4.63 mA | 2.09, 3.16 mA | 0.64 mA | 0.908 V | 0.898 V | 0.899 V |
| ss | 3.55 mA | 1.56, 2.37 mA | 0.48 mA | 0.876 V | 0.876 V | 0.877 V |
| ff | 6.74 mA | 3.15, 4.78 mA | 0.97 mA | 0.944 V | 0.921 V | 0.922 V |
| ss, -40 C, 1.71 V | 2.04 mA | 0.83, 1.25 mA | 0.25 mA | 0.846 V | 0.872 V | 0.871 V |
| ff, 125 C, 1.71 V | 5.73 mA | 2.59, 3.87 mA | 0.79 mA | 0.915 V | 0.871 V | 0.874 V |
| sf, -40 C, 1.71 V | 2.20 mA | 1.02, 1.55 mA | 0.31 mA | 0.798 V | 0.802 V | 0.802 V |
| fs, 125 C, 1.89 V | 6.94 mA | 3.12, 4.70 mA | 0.96 mA | 1.025 V | 0.987 V | 0.991 V |

The CTLE's input buffer adds about 1 mA at tt to the CTLE, most of it in the 12 short units of its load.

The first design, of regular-threshold units and a long-channel rx_tia, drew 0.63 and 0.22 mA in rx_tia and rx_ctle at ss, -40 C and put its CTLE output 40 mV above rx_s2d's replica at ff, 125 C, 1.71 V.

Transimpedance from pad current to the slicer input (`model/blocks.py` runs, `doc/blocks/model.md`): 705 ohm at DC and 2210 ohm at 1 GHz at tt at code 7, 459 and 950 ohm at ss and 1064 and 4111 ohm at ff. At code 0 the narrow stage leaves 320, 119 and 712 ohm at 1 GHz. A DC sweep of the pad current at ss, code 6, gives +258 and -135 mV at the slicer input for -450 and +450 uA, so the largest swings compress on one side, mostly in the CTLE's single main unit (a design-time run).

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

- The narrow first stage took five attempts: MIM at the gate with the CTLE on rx_tia's output (533 MHz, 10.5 dB), the buffered CTLE with the core's drain junction (1.94 GHz core pole alone), 150 units with about 6 pF (-9.6 dB return loss at ss), a series resistor alone (-10.6 dB), and the landed stage. `doc/design_notes.md` gives each with its cause and fix, and the two CTLE sizings that were set aside.

## Not done

- Block-level transients of the front end were not run for this design. The lane bench runs its extraction at tt,
  ss and ff and at ss, -40 C in CI, and at ff, 125 C, 1.71 V and fs, 125 C, 1.89 V in design-time `signoff sim`
  runs of bca4a5f; the other five crossings ran the lane on the schematic with wire estimates only (`make
  crossings` of f4251a8).
- signoff's DRC does not run the density and antenna rules on this block, and the layout has no fill.
- The series resistor's current rating for ESD and the charged-device case are not analysed.
- The offset bench (`benches/offset.sp`) runs rx_frontend, rx_s2d and both slicers under mismatch at code 3 with no pad
  current over its 30 samples, with the logic's coarse and fine searches, so the CTLE's and rx_tia's spread is
  trimmed on the mission path. No other bench runs the front end under mismatch: the return loss, the first
  stage's rows and the boost are judged without it.
