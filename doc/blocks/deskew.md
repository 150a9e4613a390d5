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

Two decks measure the line. CI's `deskew` bench runs benches/deskew.sp, the first bench: every code from a cold
start on its second edge, then a ramp of the code at loose tolerances, driven by 1/2 um inverters (review V8). It
takes about 30 CPU minutes at ff. Its ramp has a known fault: ngspice kept only 998 of the 1018 points of bit 0's
`alter` list, so the ramp ends 5, 3, 1 and never returns to 0, and its edge count adds lost and added edges
together. Both stand in `signoff/pending`.

benches/deskew_ramp.sp, described below, measures every code in one transient, in steady state, with the code moving
as the logic will move it, the real drive, and lost and added edges apart. It takes 35 to 52 CPU minutes a corner,
so it runs outside CI: `make deskew-ramp CORNER=tt` runs it through a copy of the configuration with this deck in
place of the first one.

### Circuit

Two 1 GHz pulse sources with 60 ps edges feed a copy of the last two stages of rx_clk_s2d on each phase, with its sizes (n 4 / p 12 um, then n 8 / p 24 um), its weak cross-coupling (n 1 / p 3 um) and its 5 fF of output wire. That copy drives rx_clkbuf, which carries one real rx_delay, a replica of the input stage of the 15 other lines (benches/fixtures/rx_delay_input.sp, the first chain stage with its keepers, devices at m=15, and the stage-node load) and an rx_div input replica. Each rx_delay output carries two replicas of the rx_slicer clock pins (tail nfet of 12 um and four precharge pfets of 2 um on one swinging node) and one rx_demux clock-input inverter. Each code pin is driven by a small register output inverter (n 0.65 / p 1 um) with 10 fF of wire, behind a source with 100 ps edges.

### Run

The transient lasts 2051 ns. The clock runs from the start, and the code moves by one step at every 8 ns word clock (review R6), from 0 up to 127 and back down to 0. The clock stops 8 ns after the last step, and the line empties before the end. The transient runs with KLU, device bypass and a fixed maximum step of 10 ps (100 steps a clock period, the step of the earlier per-code runs).

Bit 0 changes at every step. ngspice kept only 998 of the 1018 points of its `alter` list, so its source is a train of 127 pulses at the same times. The bits above it take `alter` lists of 510 points or fewer.

ngspice writes the two rx_delay inputs (ck_tree, ckb_tree), the two outputs, the code read from the code pins and the supply. benches/deskew_figures.py, run by the deck through `shell`, reads them with the functions in measure/deskew.py and prints the figures. If it fails, no figure is printed.

### Measures

| Figure | How it is measured |
|---|---|
| ramp_lost_edges | Each input rising edge expects its output rising edge within half a clock period of where the last delay puts it. An input edge with none there is lost. Sum of ck_d against ck and ckb_d against ckb, over the whole run. |
| ramp_added_edges | Every other output rising edge, counted apart from the lost ones, so that one lost and one added edge do not cancel. |
| range_ps | Code 127 less code 0, the smaller of the two phases and of the two directions. |
| max_step_ps, min_step_ps | Extremes of the steps between neighbouring codes, both phases, on the way up and on the way down. |
| up_down_difference_ps | Largest difference between a code's delay on the way up and on the way down. |
| settled_spread_ps | Largest spread of the settled edges within one code. |
| duty_min_pct, duty_max_pct | ck_d high time over the clock period, at the edge used for each code. |
| skew_max_ps | Largest time from ck_d rising to the nearest ckb_d falling edge. |

A code's delay is that of the last rising edge of its word clock that entered the line at least 1 ns after the code pins changed and left it before they changed again. That gives 4 to 9 such edges a code at tt. The script fails if the code seen at the pins is not the ramp 0 to 127 to 0, if the input clock is not periodic, or if a code has no settled edge.

tests/test_deskew.py checks the measures on synthetic waves: a known delay table, a swapped pair of codes, the worst phase in both orders, a slower way down, a lost edge, an added edge, one of each, a wrong code sequence, a stopped clock, and missing or garbled waves.

### Accuracy

The first 65 ns of the bench (codes 0 to 6 on the way up) were run again with a 1 ps maximum step (tt, schematic). The bench reads every delay 1.3 to 1.8 ps later than the 1 ps run, and its steps differ from the 1 ps run's by 0.27 ps at most.

| Code step | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 |
|---|---|---|---|---|---|---|
| ck_d step, 1 ps maximum step (ps) | 7.25 | 6.96 | 6.99 | 6.98 | 7.07 | 6.94 |
| ck_d step, the bench (ps) | 7.21 | 6.69 | 6.93 | 7.05 | 7.03 | 7.06 |
| ckb_d step, 1 ps maximum step (ps) | 7.25 | 6.90 | 7.04 | 6.91 | 7.10 | 6.94 |
| ckb_d step, the bench (ps) | 7.15 | 6.70 | 6.88 | 7.07 | 7.11 | 7.00 |

Four codes at the ends of the bench's step range were also run alone, each held from the start for 10 ns with a 1 ps maximum step, and read on its last four edges (tt, schematic). The bench reads these delays 1.7 to 2.9 ps later, and its steps there are 0.29 to 0.41 ps off, in the direction that widens the spread of the steps. So the bench's max_step_ps reads about 0.35 ps high and its min_step_ps about 0.4 ps low.

| Code step | 112 to 113, ck_d | 112 to 113, ckb_d | 117 to 118, ck_d | 117 to 118, ckb_d |
|---|---|---|---|---|
| Codes run alone, 1 ps maximum step (ps) | 7.14 | 7.13 | 6.85 | 6.86 |
| The bench (ps) | 7.48 | 7.48 | 6.57 | 6.45 |

Other settings on the same 65 ns showed why the step is fixed. Without a maximum step (default tolerances), the delay of one code moved by up to 2 ps from edge to edge and the steps were up to 1.5 ps off, for 1.24 s of CPU a simulated ns. With trtol 1 the steps were 0.5 ps off for 2.5 s a ns. A 4 ps maximum step held them within 0.13 ps for 2.9 s a ns, and the 10 ps step costs 1.7 s a ns.

### Cost

The bench costs 35 to 52 CPU minutes a corner on one core (2181 s of analysis at tt and 2086 s at ss, 3143 s for a first tt run on a busier machine). The 5 minutes that were budgeted are out of reach with this ngspice. The deck has about 560 BSIM4 devices (3000 equations with their internal nodes), and each Newton iteration costs about 3 ms. The clock keeps every chain stage switching, so the step never grows, and 2051 ns take about 230,000 time points of about 4 iterations each. Even the default tolerances without a maximum step, whose steps are too coarse for the steps being measured, would take about 42 minutes.

### Cheaper settings tried

Two cheaper versions of this deck were run at tt, ss and ff (schematic, `signoff sim`), to fit CI:

| Version | Result |
|---|---|
| a step every 4 ns, no time-step limit | the first edge after the 1 ns guard left the line after the next step at the longest delays, so those codes had no settled edge (tt from code 95, ss from code 79) |
| a step every 5 ns, no time-step limit, about 20 CPU minutes a corner | rows met at tt and ss, but steps 2 to 5 ps off (largest step 12.2 ps at tt and 13.8 ps at ss against 7.5 and 9.1 ps here); at ff a smallest step of -0.06 ps and a ckb_d edge before the first input edge, which the count took as one lost and two added edges; the planted fault gave -10.0 ps at tt |

Neither is accurate enough for steps of 5 to 9 ps, so CI keeps the first bench until a cheaper simulation is found.
These runs also showed that the clock's last edge leaves the line up to 12 ps late, because no edge follows it, so
the measure now ends each interval at the last input edge.

## Figures

Schematic, from `signoff sim signoff/armorlane.toml deskew` (cells rx_clkbuf and rx_delay), one run a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 881.6 | 1104.0 | not run |
| max_step_ps | 7.48 (112 to 113) | 9.09 (83 to 84) | not run |
| min_step_ps | 6.45 (117 to 118) | 8.22 (115 to 116) | not run |
| ramp_lost_edges | 0 | 0 | not run |
| ramp_added_edges | 0 | 0 | not run |
| up_down_difference_ps | 0.09 | 0.14 | not run |
| settled_spread_ps | 0.20 | 0.25 | not run |
| duty_min_pct to duty_max_pct | 49.53 to 49.67 | 50.66 to 50.75 | not run |
| skew_max_ps | 4.15 | 7.54 | not run |
| CPU time of the transient | 2181 s | 2086 s | not run |

Each phase saw 2044 input rising edges. The ff run was stopped to make room for the fault run, so the ff figures of this bench are missing. The earlier per-code bench gave 739.8 ps of range and steps of 5.28 to 6.28 ps at ff. A first tt run of the same transient on a busier machine took 3143 s of CPU and gave the same delays on the way up.

Delay of ck_d against code on the way up (ps):

| Code | 0 | 16 | 32 | 48 | 64 | 80 | 96 | 112 | 127 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1400 | 1511 | 1623 | 1734 | 1844 | 1956 | 2066 | 2177 | 2281 |
| ss | 1848 | 1988 | 2127 | 2267 | 2406 | 2545 | 2685 | 2823 | 2952 |

The steps at the carries are like the others (15 to 16 and 63 to 64 are 7.12 and 7.05 ps at tt, 8.81 and 8.71 ps at ss).

## Planted fault

tests/faults/rx_delay_swapped_weight.patch wires the decoder's nb1 inverter to code0 instead of code1, so code 1 turns on two units and code 2 one. It was applied with `patch -p1` to rx_delay.sp in a copy of the project under build/, never to the project.

The fault run at tt used the deck before bit 0 moved to a pulse train, so its ramp ended 5, 3, 1 and the script refused it. Its way up is the same transient as the final deck's (code 0, 16 and 127 read the same to 0.01 ps without the fault). The same measures on that way up give:

| Corner | min_step_ps with the fault | max_step_ps with the fault | Lost and added edges | min_step_ps without |
|---|---|---|---|---|
| tt | -7.39 (ckb_d, 113 to 114) | 14.87 | 0 and 0 | 6.45 |

Codes 1 and 2 read 1413.50 and 1406.81 ps with the fault, against 1406.81 and 1413.50 ps without, so the two weights are swapped exactly. The fault was not rerun at ss and ff with this bench, and not with the final deck.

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

- The bench takes about an hour a corner, not 5 minutes (see Cost). The fault reruns it at every corner, so the deskew bench alone costs about four CPU hours of a full run. A shorter run would need fewer devices to evaluate or a cheaper simulator.
- Not run with this bench: ff, the fault with the final deck, the fault at ss and ff, and the crossing ss, -40 C, 1.71 V.
- rx_clkbuf has no bench of its own; its figures here come through the deskew deck and the short local run for currents and edges.
- No mismatch run: the monotonic argument assumes identical units within a stage.
