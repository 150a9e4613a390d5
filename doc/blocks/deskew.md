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

- Delay from the rx_delay inputs to ck_d rising, code 0 to 127: 1400 to 2281 ps tt and 1848 to 2952 ps ss in steady state from this bench, and 1099 to 1839 ps ff from the earlier per-code bench.
- The code must move by one step per word clock (review R6). The ramp in the bench, 0 to 127 and back at one step per 8 ns, lost and added no edge at tt and ss.
- The loads in the bench are conservative: each output carries two slicer clock inputs and one demux clock input, while the lane puts one slicer and the demux on ck_d and one slicer on ckb_d.
- With the line in the lane, its 496 transistors add to the quadratic subcircuit expansion of the lane deck.
- Supply current of one rx_delay at 1 GHz, from a short local transient of the same deck with separate supplies: 1.38 mA at code 0 and 2.14 mA at code 127 (tt), 1.36 and 2.08 mA (ss), 1.43 and 2.26 mA (ff). rx_clkbuf with its whole load draws 0.72 mA (tt).
- Edges (10 to 90 %): ck_out 103 ps tt, 124 ps ss, 86 ps ff; ck_d into two slicer clocks and the demux 175 ps tt, 205 ps ss, 150 ps ff. A faster ck_d edge needs a larger oa2/ob2.

## Bench

CI's `deskew` bench, benches/deskew.sp, measures every code in one transient, in steady state, with the code moving one
step at a time as the logic moves it, the real clock drive, and lost and added edges counted apart (review V8).
`make deskew CORNER=ss` runs it at one corner.

### Circuit

Two 1 GHz pulse sources with 60 ps edges feed a copy of the last two stages of rx_clk_s2d on each phase, with its sizes (n 4 / p 12 um, then n 8 / p 24 um), its weak cross-coupling (n 1 / p 3 um) and its 5 fF of output wire. That copy drives rx_clkbuf, which carries one real rx_delay, a replica of the input stage of the 15 other lines (benches/fixtures/rx_delay_input.sp, the first chain stage with its keepers, devices at m=15, and the stage-node load) and an rx_div input replica. Each rx_delay output carries two replicas of the rx_slicer clock pins (tail nfet of 12 um and four precharge pfets of 2 um on one swinging node) and one rx_demux clock-input inverter. Each code pin is driven by a small register output inverter (n 0.65 / p 1 um) with 10 fF of wire, behind a source with 100 ps edges.

### Run

1. A probe holds code 127 from a cold start for 9 ns and reads the longest delay and the phase of the clock at the
   line's input.
2. The deck then sets the step interval: one phase enters the line 1 ns after a step and the other 0.5 ns later, and
   both must leave 0.15 ns before the next step. The interval is that time rounded up to a whole half period, so
   every step meets the clock at the same point: 3.5 ns at ff and 4 ns at tt (from a longest delay of about 1.84
   and 2.28 ns) and 5 ns at ss (2.95 ns).
3. One transient: code 0 for a step interval and two periods, then up to 127 one step every interval, then down to 0
   one step every clock period, then code 0 for an interval and a period. The clock then stops and the line empties.
   It runs with KLU, device bypass and a 10 ps maximum step.

The lines need about 0.8 ns after a carry (15 to 16, 63 to 64, 111 to 112) to settle at tt: an edge that entered
0.3 ns after the code pins changed read up to 4.4 ps slow, and one that entered 0.8 ns after them read the same as
later edges within 0.1 ps. The edge half a period after a step is therefore not read.

The way down moves eight times faster than the logic ever moves a code, so each edge in the line sees two or three
steps. It is there to count lost and added edges on falling codes; its delays are not read. Code 0 is read again at
the end, in steady state.

Bit 0 changes at every step, and one `alter` list for all of its changes would hold 1018 numbers, more than ngspice
keeps (it kept 998 in an earlier deck). The way down therefore has its own source in series with bit 0's source.

ngspice writes the two rx_delay inputs (ck_tree, ckb_tree), the two outputs, the code read from the code pins and the
supply. benches/deskew_figures.py, run by the deck through `shell`, reads them with the functions in
measure/deskew.py and prints the figures. If it fails, no figure is printed.

### Measures

| Figure | How it is measured |
|---|---|
| ramp_lost_edges | Each input rising edge expects its output rising edge within half a clock period of where the last delay puts it. An input edge with none there is lost. Sum of ck_d against ck and ckb_d against ckb, over the whole run. |
| ramp_added_edges | Every other output rising edge, counted apart from the lost ones, so that one lost and one added edge do not cancel. |
| range_ps | Code 127 less code 0 on the way up, the smaller of the two phases. |
| max_step_ps, min_step_ps | Extremes of the steps between neighbouring codes on the way up, both phases. |
| return_difference_ps | Code 0 at the end less code 0 at the start, the larger of the two phases, as a magnitude. |
| settled_spread_ps | Largest spread of the settled edges within one code, where a code has more than one. |
| duty_min_pct, duty_max_pct | ck_d high time over the clock period, at the edge read for each code. |
| skew_max_ps | Largest time from ck_d rising to the nearest ckb_d falling edge. |

A code's delay is that of the last rising edge that entered the line at least 0.6 ns after the code pins changed and
left it before they changed again or before the clock's last input edge. The script fails if the code seen at the
pins is not the ramp 0 to 127 to 0, if the input clock is not periodic, or if a code on the way up or the last code 0
has no settled edge.

tests/test_deskew.py checks the measures on synthetic waves made the way the deck makes them: a known delay table, a
swapped pair of codes, the worst phase in both orders, code 0 read again higher and lower, code 0 held too briefly,
edges soon after a step that must not be read and an unsettled edge that shows in the spread, a lost edge on the way
up and one on the way down, an added edge, one of each, a wrong code sequence, a stopped clock, and missing or garbled
waves.

### Accuracy

A first version of this deck stepped every 3.5 ns at tt and read edges 0.3 ns after the pins. Its delays at codes 0,
16, ..., 112 were those of the earlier steady-state ramp (one step every 8 ns, 1 ns guard, same time step) within 0.5
ps, and its steps from code 0 to 6 were the same to 0.01 ps. At the carry to 112 it read 2.4 ps slow, which gave a
largest step of 9.03 ps and a smallest of 5.59 ps against 7.48 and 6.45 ps: the settling above. That led to the
guard of 0.6 ns and to a first read edge a whole period after each step.

The earlier steady-state ramp's own accuracy was checked against a 1 ps maximum step (tt, schematic): it read every
delay 1.3 to 2.9 ps later than the 1 ps runs, and its steps were within 0.27 ps of them near code 0 and within 0.41
ps near the top codes, in the direction that widens the spread of the steps. The same 10 ps step is used here.
Between successive settled edges of one code the delay moves by up to about 0.5 ps at ss, the noise of the time step.

### Cost

ngspice evaluates about 560 BSIM4 devices (2994 equations with their internal nodes). Each Newton iteration costs
about 1 ms on this machine, 70 % of it in device evaluation, and the clock keeps every chain stage switching, so the
10 ps maximum step holds throughout and a simulated nanosecond costs about 0.67 s of CPU (113 time points of 3.8
iterations each). The first version above took 390 s of analysis for 580 ns at tt; this deck took 548 s for
778 ns at ss and 463 s for 583 ns at ff (`signoff sim`, one run a corner on an otherwise idle machine).

The 5-minute budget is out of reach for this deck. Every code needs a guard of about 0.8 ns for its lines to settle,
half a period for the second phase and the longest delay, which is 4 ns at tt and 5 ns at ss; 128 codes then take
512 ns at tt and 640 ns at ss, 5.7 and 7.1 CPU minutes before the way down and the probe. The way down and
the holds of code 0 add about 135 ns.

### Earlier decks

| Deck | Result |
|---|---|
| the first bench: every code read from a cold start on its second edge, a ramp at loose tolerances, weak drive | about 30 CPU minutes at ff; review V8 |
| steady state, one step every 8 ns up and back, 1 ns guard, 10 ps maximum step | rows met at tt and ss; 2181 s of analysis at tt and 2086 s at ss (35 to 52 CPU minutes a corner on a busier machine) |
| one step every 4 ns, no time-step limit | at the longest delays the first edge after the 1 ns guard left after the next step (tt from code 95, ss from code 79) |
| one step every 5 ns, no time-step limit, about 20 CPU minutes a corner | steps 2 to 5 ps off (largest 12.2 ps at tt and 13.8 ps at ss against 7.5 and 9.1 ps); at ff a smallest step of -0.06 ps and a ckb_d edge before the first input edge |
| this deck's first version: one step every 3.5 ns at tt, edges read 0.3 ns after the pins | 390 s of analysis at tt; 2.4 ps slow after a carry (see Accuracy) |

## Figures

Schematic, from this deck in the clean-clone CI run of commit e50b75c (cells rx_clkbuf and rx_delay), one run a
corner. The CPU times are those of that run, beside the other benches; on an otherwise idle machine ss took 548 s
and ff 463 s.

| Figure | tt | ss | ff |
|---|---|---|---|
| step interval on the way up | 4 ns | 5 ns | 3.5 ns |
| range_ps | 881.6 | 1104.0 | 740.6 |
| max_step_ps | 7.49 | 9.14 | 6.32 |
| min_step_ps | 6.45 | 8.23 | 5.33 |
| ramp_lost_edges | 0 | 0 | 0 |
| ramp_added_edges | 0 | 0 | 0 |
| return_difference_ps | 0.00 | 0.00 | 0.08 |
| settled_spread_ps | 0.22 | 0.65 | 0.30 |
| duty_min_pct to duty_max_pct | 49.55 to 49.67 | 50.65 to 50.75 | 49.25 to 49.42 |
| skew_max_ps | 4.15 | 7.53 | 7.19 |
| CPU time of the analyses | 535 s | 592 s | 533 s |

The range and the extremes of the steps at tt and ss are those of the earlier 8 ns ramp within 0.05 ps, and the ff
figures those of the first per-code bench (739.8 ps, 5.28 to 6.28 ps) within 0.8 ps.

Delay of ck_d against code on the way up (ps):

| Code | 0 | 16 | 32 | 48 | 64 | 80 | 96 | 112 | 127 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1400 | 1511 | 1623 | 1734 | 1844 | 1956 | 2066 | 2177 | 2281 |
| ss | 1848 | 1988 | 2127 | 2267 | 2406 | 2545 | 2685 | 2823 | 2952 |
| ff | 1103 | 1197 | 1292 | 1385 | 1478 | 1571 | 1664 | 1757 | 1844 |

## Planted fault

tests/faults/rx_delay_swapped_weight.patch wires the decoder's nb1 inverter to code0 instead of code1, so code 1
turns on two units and code 2 one. signoff applies it to a copy and reruns this bench at every corner; the row
`deskew_monotonic` must fail. An earlier run of the 8 ns ramp's way up at tt gave a smallest step of -7.39 ps
(ckb_d, 113 to 114) and a largest of 14.87 ps under the fault, with codes 1 and 2 reading 1413.50 and 1406.81 ps
against 1406.81 and 1413.50 ps without it. In the CI run of commit e50b75c, this deck under the fault gave:

| Corner | min_step_ps with the fault | max_step_ps with the fault | Lost and added edges | min_step_ps without |
|---|---|---|---|---|
| tt | -7.39 | 14.87 | 0 and 0 | 6.45 |
| ss | -8.97 | 17.78 | 0 and 0 | 8.23 |
| ff | -6.17 | 12.14 | 0 and 0 | 5.33 |

## Crossings

`make crossings` ran this deck at the eight crossings of the specification's ranges (doc/crossings.md): every
deskew row was met, with a range of 741 to 1104 ps and steps of 5.33 to 9.40 ps, and no edge lost or added. The
duty cycle of ck_d fell to 47.2 % and the skew to ckb_d rose to 27.3 ps at sf, -40 C, 1.71 V.

## Design failures met

- A single inverter chain of 32 stages, with the group units on global lines and the thermometer units on the decoder's NAND and NOR outputs, gave carry steps of 19.7 ps against 10.4 ps elsewhere (tt). The minimum decoder gates let their lines bounce under the channel charge, so those units were about 6 % weaker than the ones on stiff lines, and 30 half-units change lines at a carry. A line driver per group and stage makes every unit the same.
- That single chain needed a phase splitter (inverter and transmission gate) for ck_d and ckb_d. Its duty cycle was 45 to 46 % (tt, ff) and moved with every sizing change at each corner. Two cross-coupled chains, one per phase, replaced it.
- With a p/n ratio of 2 in the output drivers, both outputs were high 49.0 % of the time and ckb_d fell 10 ps before ck_d rose (tt). A ratio of 2.25 centres the crossing.
- The cross-coupled chains with a unit length of 0.3 um gave only 355 ps of range at ff, about half of the 685 ps that the single chain gave with the same unit. A length of 0.6 um gives 740 ps.
- The first full deck took 30 minutes at tt, 21 of them in the ramp at default tolerances. That deck then ran the ramp with loose tolerances, which put the delay about 10 % off, and measured each code on the second edge after a cold start, driven by 1/2 um inverters. The bench now measures in steady state in one transient with the real drive (see Bench).
- The earlier ramp built bit 0's PWL with one `alter` list, and ngspice kept only 998 of its 1018 points, so its last three steps moved the code by two (5 to 3 to 1). The edge count did not notice. The bench now checks the code sequence at the pins and drives bit 0 from a pulse train.
- Local runs without `set ngbehavior=hsa` (which the kit's spinit and signoff set) gave 20 ps less delay than signoff. Local folders now carry the same setting.
- ngspice control language: `vector(n)` holds 0 to n-1, not zeros; vectors made after `op` are lost after the next `tran` unless created in the const plot; a failed `meas` keeps the old value, hence the -1 start values.

## Not done

- The bench takes 8 to 9 CPU minutes a corner against the 5 budgeted (see Cost; pending as `deskew_bench_time`).
- rx_clkbuf has no bench of its own; its figures here come through the deskew deck and the short local run for currents and edges.
- No mismatch run: the monotonic argument assumes identical units within a stage.
