# Deskew delay line and clock buffer

## Design

rx_clkbuf takes the full-swing CK and CKB from rx_clk_s2d and drives the 16 delay lines and rx_div over about 400 um of wire. Each phase has two inverters (n 2 / p 4 um, then n 8 / p 16 um), so the path does not invert, and each stage is followed by a cross-coupled pair of small inverters that pulls the CK and CKB crossings together. The wire is estimated at 70 fF per output (400 um at about 0.17 fF/um). Each output then carries about 150 fF: the wire, 16 delay-line inputs of about 4.5 fF, and on ck_out the rx_div input. The wire resistance (a few hundred ohms, about 12 ps at the far end) is not modelled.

rx_delay delays CK and CKB through two inverter chains of 16 stages each. Stage k of the a chain (from ck) and of the b chain (from ckb) are cross-coupled by inverters of half the chain strength, so the two phases stay complementary and the duty cycle of the input is kept. Each stage carries up to 8 unit loads. A unit is an nfet of 0.42/0.6 um with source and drain on the stage node and its gate on a unit line: with the line high the channel adds about 2 fF while the node is below vdd - vt, and with the line low only the junctions and overlaps remain. A unit has one such device on a_k and one on b_k. An nfet unit loads a rising node much more than a falling one, and because a_k and b_k always move in opposite directions, every edge sees the sum and rising and falling delays stay equal.

The code is split in two parts:

| Code bits | Units | Unit lines |
|---|---|---|
| code3..code0 | one unit in stage k (k = 1..15), on when code[3:0] >= k | 15 thermometer lines from a 4-bit decoder in static gates |
| code4 | 1 unit in every stage | one line driver per stage |
| code5 | 2 units in every stage | one line driver (m=2) per stage |
| code6 | 4 units in every stage | one line driver (m=4) per stage |

Every code step raises the unit count of exactly one stage by one and leaves the count of every other stage unchanged. At a carry of the low four bits (15 to 16, 63 to 64 and so on) the units in stages 1 to 15 change from thermometer lines to the group lines, but each stage keeps its count, and stage 16 gains one. Every unit line has its own inverter driver, scaled with its number of units, so a unit on a group line and a unit on a thermometer line see the same drive and the same channel charge, and a stage's delay depends only on its count. The line is therefore monotonic by construction in the sense of review R7, and the carry steps measure the same as the others (see the figures below).

A full 128-line thermometer decoder was not used. It needs a three-input gate for each of 127 lines (about 760 transistors) on top of the loads and the chains. This ngspice expands kit subcircuits in a time that grows with the square of the device count (measured: 3 s for 400 devices, 20 s for 800, 75 s for 1600), and every BSIM4 device costs about 2 us per Newton iteration whether it switches or not. The segmented line has 496 transistors.

The measured spread of the step from ff to ss is 1.5, not the threefold spread that was budgeted for gate delay. At ss the higher threshold and the lower supply shrink the voltage range over which a unit holds charge, which offsets much of the weaker drive. The unit was therefore sized for range at ff (740 ps against 600 ps), and the step at ss (9 ps) is far inside 25 ps.

Output drivers (n 0.84 / p 1.68, then n 2.0 / p 4.5 um) drive the slicer and demux clocks, with cross-coupled keepers after each stage. The p/n ratio of 2.25 in the last stage puts the crossing of ck_d and ckb_d near mid-rail.

### Ports

| Block | Ports in order |
|---|---|
| rx_clkbuf | ck ckb ck_out ckb_out vdd vss |
| rx_delay | ck ckb code6 code5 code4 code3 code2 code1 code0 ck_d ckb_d vdd vss |

ck_out follows ck and ck_d follows ck (neither inverts). Each rx_delay input is one chain inverter (n 0.84 / p 1.68 um) with a keeper pair on its output.

### Notes for the lane

- Delay from the rx_delay inputs to ck_d rising: 1396 to 2277 ps tt, 1846 to 2950 ps ss, 1099 to 1839 ps ff (code 0 to 127).
- The code must move by one step per word clock (review R6). The ramp in the bench, 0 to 127 and back at one step per 8 ns, lost or added no edge at any corner.
- The loads in the bench are conservative: each output carries two slicer clock inputs and one demux clock input, while the lane puts one slicer and the demux on ck_d and one slicer on ckb_d.
- With the line in the lane, its 496 transistors add to the quadratic subcircuit expansion of the lane deck.
- Supply current of one rx_delay at 1 GHz, from a short local transient of the same deck with separate supplies: 1.38 mA at code 0 and 2.14 mA at code 127 (tt), 1.36 and 2.08 mA (ss), 1.43 and 2.26 mA (ff). rx_clkbuf with its whole load draws 0.72 mA (tt).
- Edges (10 to 90 %): ck_out 103 ps tt, 124 ps ss, 86 ps ff; ck_d into two slicer clocks and the demux 175 ps tt, 205 ps ss, 150 ps ff. A faster ck_d edge needs a larger oa2/ob2.

## Bench

benches/deskew.sp drives rx_clkbuf from two 1 GHz pulse sources (60 ps edges) through the rx_clk_s2d output inverters (n 1 / p 2 um). rx_clkbuf carries one real rx_delay, a replica of the input stage of the 15 other lines (benches/fixtures/rx_delay_input.sp: the first chain stage with its keepers, devices at m=15, and the stage-node load) and an rx_div input replica. Each rx_delay output carries two replicas of the rx_slicer clock pins (tail nfet of 12 um and four precharge pfets of 2 um on one swinging node) and one rx_demux clock-input inverter.

For every code the control section sets the seven code sources to 0 or vdd with `alter`, runs a transient with a 10 ps maximum step to just past the second clock cycle at the output, and measures the delay of the second rising edge of ck_d (from ck) and of ckb_d (from ckb). Every measure starts at -1, and a code whose measures did not all succeed is counted as a failure, in which case no figure is printed. range_ps is the smaller of the two outputs' code 127 less code 0, and max_step_ps and min_step_ps are the extremes of both outputs' steps.

The ramp then moves the code sources through a PWL counter, one step per 8 ns from 0 to 127 and back to 0, while the clock runs for 2050 cycles and stops. Rising edges are counted at the rx_delay inputs and outputs over the whole run (2060 ns), and ramp_lost_edges is the sum of the absolute count differences of the two phases. The ramp uses loose tolerances (reltol 1e-2, trtol 20, 100 ps maximum step), which put the delay about 10 % off (1530 ps after the ramp at tt against 1396 ps at code 0 alone). It counts full-swing edges and is not used for timing.

The bench also prints duty_min_pct, duty_max_pct (ck_d high time over all codes) and skew_max_ps (largest ckb_d falling to ck_d rising over all codes).

## Figures

Schematic, from `signoff sim` of benches/deskew.sp on a working configuration (cells rx_clkbuf and rx_delay).

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 881.1 | 1103.7 | 739.8 |
| max_step_ps | 7.34 | 8.99 | 6.28 |
| min_step_ps | 6.51 | 8.27 | 5.28 |
| ramp_lost_edges | 0 | 0 | 0 |
| duty_min_pct to duty_max_pct | 49.56 to 49.67 | 50.65 to 50.73 | 49.24 to 49.39 |
| skew_max_ps | 4.2 | 7.5 | 7.2 |
| runtime of the deck | 865 s | 948 s | 1667 s |

The tt run was repeated after the 15 input replicas moved to benches/fixtures/rx_delay_input.sp and the slicer replicas to four separate instances (915 s). Every figure and the clock timing at the rx_delay inputs came out identical, so the replicas carried the same load in both versions.

Delay of ck_d against code (ps):

| Code | 0 | 16 | 32 | 48 | 64 | 80 | 96 | 112 | 127 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1396 | 1507 | 1619 | 1729 | 1840 | 1951 | 2062 | 2173 | 2277 |
| ss | 1846 | 1986 | 2126 | 2265 | 2404 | 2543 | 2683 | 2822 | 2950 |
| ff | 1099 | 1194 | 1288 | 1381 | 1474 | 1567 | 1660 | 1752 | 1839 |

The steps are flat within about 0.5 ps at each corner, with no peak at the carries (largest ck_d step 7.30 ps at 117 to 118 tt, 8.99 ps at 80 to 81 ss, 6.25 ps at 31 to 32 ff).

## Planted fault

tests/faults/rx_delay_swapped_weight.patch wires the decoder's nb1 inverter to code0 instead of code1, so code 1 turns on two units and code 2 one. It was applied with `patch -p1` to a copy of rx_delay.sp, rx_clkbuf.sp and the deck under the run folder, never to the project.

| Corner | min_step_ps with the fault | max_step_ps with the fault | min_step_ps without |
|---|---|---|---|
| tt | -7.31 | 14.34 | 6.51 |
| ss | -8.89 | 17.74 | 8.27 |
| ff | -6.19 | 11.92 | 5.28 |

The tt run used the whole deck (900 s). To save time, the ss and ff runs used the deck with the ramp cut to 3 ns (about 560 s each); the per-code part, which gives min_step_ps, was unchanged.

## Design failures met

- A single inverter chain of 32 stages, with the group units on global lines and the thermometer units on the decoder's NAND and NOR outputs, gave carry steps of 19.7 ps against 10.4 ps elsewhere (tt). The minimum decoder gates let their lines bounce under the channel charge, so those units were about 6 % weaker than the ones on stiff lines, and 30 half-units change lines at a carry. A line driver per group and stage makes every unit the same.
- That single chain needed a phase splitter (inverter and transmission gate) for ck_d and ckb_d. Its duty cycle was 45 to 46 % (tt, ff) and moved with every sizing change at each corner. Two cross-coupled chains, one per phase, replaced it.
- With a p/n ratio of 2 in the output drivers, both outputs were high 49.0 % of the time and ckb_d fell 10 ps before ck_d rose (tt). A ratio of 2.25 centres the crossing.
- The cross-coupled chains with a unit length of 0.3 um gave only 355 ps of range at ff, about half of the 685 ps that the single chain gave with the same unit. A length of 0.6 um gives 740 ps.
- The first full deck took 30 minutes at tt, 21 of them in the ramp at default tolerances. The ramp now runs with loose tolerances, and the per-code runs with device bypass.
- Local runs without `set ngbehavior=hsa` (which the kit's spinit and signoff set) gave 20 ps less delay than signoff. Local folders now carry the same setting.
- ngspice control language: `vector(n)` holds 0 to n-1, not zeros; vectors made after `op` are lost after the next `tran` unless created in the const plot; a failed `meas` keeps the old value, hence the -1 start values.

## Not done

- The runtime is above the few minutes that were asked for (14 to 28 minutes a corner). Measuring the first clock cycle instead of the second, and a larger step in the ramp, are the next things to try.
- rx_clkbuf has no bench of its own; its figures here come through the deskew deck and the short local run for currents and edges.
- No mismatch run: the monotonic argument assumes identical units within a stage.
