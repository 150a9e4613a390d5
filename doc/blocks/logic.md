# Receive and transmit logic

## Design

The logic is two tops on two chiplets. `armorlane_tx` holds the 16:8 gearboxes and the mode register. `armorlane_rx`
holds sixteen wire slices (`armorlane_rx_wire`), one a wire, and the logic that all wires share: the training's
sequencing and its one offset search engine on the word clock (`armorlane_rx_train`), the sequencer and the register
block on the APB clock, and the crossings between them. A slice holds its wire's 4-entry FIFO from `ck4` to `ck250`
(`armorlane_rx_fifo`), the word path with its checker and counters (`armorlane_rx_lane`), and the wire's own
training state. The flow hardens the slice on its own, to its abstract, but still routes the receive top flat,
with the slices flattened (`wire_slice_flow` in `signoff/pending`). The README gives the register map and the
training sequence; this record covers what sets the logic's size and depth.

### The wire slice

Every output of `armorlane_rx_wire` is a flip-flop's, and the analog side's and the register block's inputs end in
a flip-flop. The training's count-window and sweep commands (`count_enable`, `window_done`, `sweeping`, `step`)
do not: they enter the slice's own logic ahead of its registers, 4.4 ns of it at slow on the deepest path
(`sweeping` to `arrived`), so the slice's constraints leave the top 30 % of the word period for them. Its word side
runs on `ck125`.

| Port group | Direction | What it carries |
|---|---|---|
| `ck4`, `demux_q[7:0]` | in | the wire's demux word, written into the FIFO on `ck4` falling |
| `delay_code[6:0]`, `trims[11:0]`, `coarse[4:0]` | out | the wire's analog codes, each a flip-flop |
| `ck250`, `ck125`, `reset_fifo`, `reset_byte`, `reset_word` | in | rx_div's clocks and the three synchronised resets |
| `count_clear`, `count_enable`, `window_done`, `sweeping`, `step[6:0]` | in | the count window and the deskew sweep, each registered in the training so that it equals the training's state on the same word |
| `load` ... `latest[1:0]` | in | one-word commands a word after the training decided them, with their values |
| `selected`, `write_*`, `engine_*`, `*_value` | in | the shared engine's writes, `selected` one-hot on the wire under calibration |
| `rx_word[15:0]`, `ones_even`, `ones_odd`, `arrived`, `locked`, `seen`, `marker`, `arrival` | out | the received word and what the training reads |
| `rotation`, `word_delay`, `window_start`, `window_width`, flags | out | what the register block reads |

The slice's training state is its delay code and target, both fine trims and its coarse code, the deskew sweep's
error-free run and widest window, its rotation and lock, the marker's arrival and its word delay, and its flags:
518 of its 1,397 cells in `make cells`. The delay code steps toward the sweep's code while the training sweeps and
toward the wire's own target otherwise, and `arrived` is registered when it holds its aim.

Since the training's commands and the slice's results each take one register more than in one flat block, the
training keeps every decision on the same words as before:

- An engine write of a trim or a coarse code reaches the slice's codes one word later than before, inside the 9
  words that each trial settles, so the counted words and the search's word counts do not change.
- Where the training waits for every wire's delay code to arrive (after a load, before the sweep and at its
  home), it first holds off two words, so that it never reads an `arrived` from before its own command.
- The alignment settles one word after the last rotation before it reads the lock, and raises `aligned` one word
  after the word delays are applied.

Offset calibration still takes 5,730 word clocks (45.8 us) and the deskew sweep 2,432 (19.5 us), as the README
gives them. The hold-offs, the slices' registered `arrived` and the alignment's two words add a few word clocks each to a
load, the sweep's two ramps and the alignment; the bench's cases were not timed for it.

### The word path of one wire

| Stage | Holds | Feeds |
|---|---|---|
| `pair`, on `ck250` | the last two bytes from the FIFO | `pair_held` |
| `word_toggle` on `ck125` falling; `toggle_now`, `toggle_before` on `ck250` | the word clock's phase on the byte clock | `pair_held`'s load |
| `pair_held`, on `ck250` | the byte pair, loaded on the ck250 edge in the middle of each word | `word_now` |
| `word_now`, `word_before`, on `ck125` | the last two received words | the rotation, the checker, the ones counts |
| `rotated` | the word at the wire's rotation, registered | the framing and marker compares, the whole-word delay |
| `delayed[0]`, `delayed[1]` | the rotated word one and two words back | `word_out` at word delays 1 and 2 |
| `mismatch` | PRBS7 recurrence misses or ends of eight equal bits, one bit a received bit | `error_sum` |
| `error_sum`, `even_ones`, `odd_ones` | the mismatch word's bit count; each slicer's ones of the word before | the window counters |
| `error_count`, `ones_even`, `ones_odd` | sums over the training's window | `armorlane_rx_train` |

The byte pair crosses into the word clock through `pair_held`, which changes only on the ck250 edge between two
ck125 edges, so `word_now` takes it a byte period after it settled and a byte period before it next changes. `pair`
itself changes on the very edge that `word_now` samples, which left the crossing about 0.3 ns of skew between the
two trees at fast. The phase comes from a toggle on `ck125` falling, sampled on `ck250` rising: that crossing has
a byte period shared between setup at slow and hold at fast. `word_now` holds the same pair as before, so the
lane's words and the training's timing do not change, and the slice's skew budget between its two clock pins is
0.6 ns either way (`flow/armorlane_rx_wire/skew_budget.tcl`), against the 0.51 ns measured at slow in a trial top.

Compare, count and add each take a word, so a counter sees a word two words after `word_now` held it. The training
settles each window two words longer (9 words, then 8 counted, or 1 in a coarse trial), so a window counts the
same words as before the pipeline: the 8 words from 7 to 14 words after the window starts. A read word follows
the count, in which the training registers the ones counts of the wire under calibration, so that each search
decision starts from a flip-flop rather than behind a 16-way select. The framing compare
reads the registered rotated word, so the alignment waits two words at each rotation and locks where two
successive words match. Training asks for word delays of 0 to 2 only, since it counts marker arrivals over three
words, so the lane keeps two delayed words; a word delay of 3 gives the same word as 2.

### The offset search engine

Offset calibration runs one wire at a time through one engine: the search and best codes and best distances of the
wire's two slicers (36 flip-flops), its coarse codes (10) and the registered ones counts of the wire (14). A
wire's searches take 326 word clocks, so the calibration takes 512 + 16 x 326 + 2 = 5,730 word clocks, 45.8 us,
against 780 (6.2 us) with a search for every slicer at once. The deskew sweep stays parallel: stepped over the
wires it would take 16 sweeps of 2,432 word clocks each.

## Size

Cell counts from `make cells` (Yosys 0.69, `synth`, then `dfflibmap` and `abc` onto sky130_fd_sc_hd at tt; this is
not the flow's synthesis, whose count is in the flow table below). The flat column is the RTL of 6c2f09f, before
the slice; the sliced column is the RTL of a8a537b; the last column is the RTL that adds the held pair to the word
path, landed with this record. In the sliced RTL `make cells` maps the receive top's own logic with the sixteen
slices as black boxes.

| Part | Flat (6c2f09f) | Sliced (a8a537b) | Held pair | Instances |
|---|---|---|---|---|
| `armorlane_rx_wire` | | 1,397 | 1,459 | 16 |
| `armorlane_rx_lane`, in the slice | 741 | 741 | 772 | 16 |
| `armorlane_rx_fifo`, in the slice | 138 | 138 | 138 | 16 |
| `armorlane_rx_train` | 8,647 | 1,304 | 1,304 | 1 |
| `armorlane_rx_registers` | 2,666 | 2,666 | 2,666 | 1 |
| `armorlane_rx_sequencer` | 306 | 306 | 306 | 1 |
| `armorlane_rx`, its own logic | | 4,410 | 4,426 | |
| `armorlane_rx`, flattened | 26,710 | 26,762 (4,410 + 16 x 1,397) | 27,770 (4,426 + 16 x 1,459) | |
| `armorlane_tx` | 1,833 | 1,833 | 1,833 | |

The per-wire state that left the training block is the slice's 518 cells a wire; the registers that the slice's
ports need add about 50 cells to the whole. Before the slice, the shared engine took 5,240 cells out of the
training block (RTL of 41cd9e0 against 6c2f09f: the training block from 13,887 to 8,647 cells), and the register
block selects a wire's fields by compare instead of a shifter over the whole field.

## Flow

`flow/run.sh` runs the kit's stock OpenROAD flow (platform sky130hd) on each top in `build/flow/TOP`, with a thread
for every core that the run may use (two on a two-core machine), with `CORNERS = slow fast` (ss_100C_1v60 and ff_n40C_1v95), the 5 % derate in each top's SDC, the port
budgets set after the clock tree (`flow/post_cts.tcl`), the crossings bounded by `set_max_delay` with
`set_false_path -hold`, and the boundary windows from `flow/boundary_windows.tcl`. Global routing takes 0.6 of
met1's capacity and 0.3 of met2's away (`flow/fastroute.tcl`), and antenna diodes go in with a 30 % margin before detailed routing
(`flow/pre_detail_route.tcl`). The bench `flow` (`benches/flow.py`) prints the worst of the three runs below.

`flow/run.sh` first runs the wire slice alone to its abstract (`generate_abstract`: LEF and the slow and fast
timing views), then the transmit top; beside them it runs the receive top, still flat. The slice's run
(`flow/armorlane_rx_wire/`) is what the hardened top will place:

| Setting | Value | Why |
|---|---|---|
| Die | 140 by 360 um | the top's wire pitch of 160 um less a 20 um channel |
| Pins | analog side (ck4, demux word, codes) on the bottom edge; all 139 others on the top edge, on met2 | the channels between slices in the top then carry no pins |
| Routing | met1 to met4 (`flow/armorlane_rx_wire/fastroute.tcl`), grid pins on met4 (`pdn.tcl`) | the top's met5 straps cross the slice and join its met4 (design review H3) |
| Input diodes | a diode on each input but the clocks, at its pin (`port_diodes.tcl`, after global placement) | a top's long net into the slice meets diffusion at its pin |
| Word-side budgets | inputs 30 % of the word period to the top, outputs 70 % to the top | the commands enter logic in the slice; the outputs feed the training's sums over all wires |
| ck250 to ck125 | uncertainty of the 0.1 ns jitter, rx_div's skew and the 0.6 ns skew budget, both ways; the held pair's hold one byte period later | design review H2 |

After the slice, `flow/slice_lef.py` writes the copy of its LEF that the hardened top will read, into
`build/flow/slice_views/`: `ANTENNAGATEAREA 0.06 ;` on every input and the diode's `ANTENNADIFFAREA` (0.4347 um2)
on every input whose net carries its diode in the slice's final DEF. It fails on an input without its diode, a
diode on another net or on a clock input, or a missing file (tests/test_slice_lef.py). The receive top does not
read it yet.

After each top's final report `flow/top_checks.tcl` writes `top_checks.txt` among its reports: instances without a
library cell (taps and fill left out), the timer's unconstrained endpoints, `check_power_grid` on VDD and VSS,
the count of slices placed, and where the top places slices their skew budget and each slice's ck250 and ck125
pin latency at slow and fast. The bench fails on an unlinked instance, an unconstrained endpoint, an unconnected
grid, a slice view that is missing, empty or without the slice's cell, and a skew beyond the budget; each failure
has its test in tests/test_flow.py on small reports with known answers. The receive top places no slice yet, so
the bench prints that the skew is not judged.

Under `make signoff` the flow starts at once beside the configurations, into `build/flow` with its log in
`build/flow/run.log`, and the `flow` bench waits for that run's exit status instead of running the flow again:
signoff queues the bench after the lane, offset, deskew and logic benches, and the receive top alone takes longer
than all of them on eight cores. A run that ends without a status fails the bench. `make flow` and `signoff sim`
run the flow inside the bench as before. The flow's threads sleep while they wait (`OMP_WAIT_POLICY=PASSIVE`), so
that they take no CPU from the benches beside them.

Runs of the receive top. CPU minutes are the sum of the flow's own step times; the trials ran in folders outside
the project, several at once on this machine.

| Run | RTL | Settings | Standard cells placed | Setup at slow | Hold at fast | Route violations | CPU minutes |
|---|---|---|---|---|---|---|---|
| design-time trial | 32da69a | 40 % utilisation, density 0.55, stock global routing (0.2 on every layer) | 36,780 | -0.084 ns | +0.065 ns | 0 (17,219 after the first pass) | 146 |
| design-time trial | 6c2f09f | 35 %, density 0.50, pins grouped by wire, met1 0.6 and met2 0.3 | 38,663 | +0.306 ns | +0.076 ns | 0 (11,353) | 107 |
| the flow work's trial | 32da69a | as above with mux2 and mux4 cells excluded, met1 0.5 and met2 0.4 | 38,554 | +0.232 ns | +0.051 ns | 0 | 115 |
| clean-clone CI of e7f1621, cores 2 to 7 | 6c2f09f | as landed: 35 %, density 0.50, pins grouped, mux2 and mux4 excluded, met1 0.6 and met2 0.3, diodes before detailed routing | 38,508 (25,749 after synthesis), 305,671 um², 41.2 % | +0.260 ns | +0.055 ns | 0 (53, then 3 antenna violations repaired by two more passes) | 104 |
| design-time trial, `make flow` | 6c2f09f | as landed, with two sites of cell padding in global placement and one in detailed placement | | +0.389 ns | +0.069 ns | 0 | 77 |
| clean-clone CI of 918abdf, cores 2 to 7, beside a two-core CI run | 6c2f09f | as landed, with the padding | 38,929 (25,749 after synthesis), 306,921 um², 41.4 % | +0.389 ns | +0.069 ns | 0 (64, then 6 antenna violations repaired by two more passes) | 135 |
| clean-clone CI of 3d9ea7e, pinned to two cores, stopped | 6c2f09f | as landed, the flow started beside the configurations, threads that sleep while they wait | | | | stopped in the first detailed pass | 20.2 up to detailed routing |
| clean-clone CI of e10a8b0, alone on eight cores | 6c2f09f | as in the row above | 38,929 (25,749 after synthesis), 306,921 um², 41.4 % | +0.389 ns | +0.069 ns | 0 (10,856 after the first iteration; 64 antenna violations, repaired by two more passes) | 137.5 |
| `make flow` of 0e38ba4 on six cores, alone but for the end of that CI run | 6c2f09f | as above, a thread for every core (six) | 38,929 (25,749 after synthesis), 306,921 um², 41.4 % | +0.389 ns | +0.069 ns | 0 (the same counts at every iteration) | 143.2, in 38 minutes |
| design-time trial, stopped | 6c2f09f | 35 %, met1 0.6 and met2 0.3, diodes before detailed routing | | | | 0 in the first detailed pass (23 minutes against 33), 50 antenna violations after it | |

Of the 107 CPU minutes of the second trial, detailed routing took 83: about 40 for its first pass and 43 for two
more passes that repaired 61 antenna violations and then 1. Global routing took 13 (5 of them pin access),
placement 6 and the clock tree 1.6. The aim of about 30 CPU minutes for both tops is far off at this size.

The padding landed after the CI run of e7f1621: spread cells leave detailed routing fewer crowded pins, and the
receive top fell from 115 to 77 CPU minutes in trials on the same RTL; the transmit top took 8.6 in the same
`make flow`. The placed cell count and area of that trial were not kept. In the clean-clone CI of 918abdf the same
settings gave the same slacks but took 135 CPU minutes for the receive top (107 of them detailed routing) and 19.1
for the transmit top (3,206 cells placed, 28,439 um², 67.6 %): with two CI runs, each top at two threads and
other benches on the same cores, the flow's CPU time nearly doubles.

The flow's CPU time follows the machine's load, not the threads' waiting alone: with threads that sleep while they
wait (`OMP_WAIT_POLICY=PASSIVE`), the clean-clone CI of e10a8b0 on eight cores still took 137.5 CPU minutes for the
receive top and 25.5 for the transmit top, against 77 and 8.6 in a quieter trial of the same settings; its first
detailed iteration alone took 17.9 CPU minutes there. On two cores the transmit top took 16.2 CPU minutes and the
receive top 20.2 up to detailed routing. In the eight-core run the receive top, at two threads, ran for 92 minutes
of wall time, 42 of them after every bench had ended. The flow therefore takes a thread for every core that the run
may use (`flow/run.sh`): a `make flow` on six cores finished the receive top in 38 minutes, with the same slacks and
the same violation counts at every detailed iteration as at two threads; the transmit top took 16.5 CPU minutes.

Two more trials of the receive top on the RTL of bd01d70, side by side on a loaded machine, were stopped to free
the cores for CI runs. Global routing that takes 0.8 of met1's capacity and 0.4 of met2's away (in
`flow/fastroute.tcl`) failed with congestion (GRT-0116) after placement. Twice the padding at 30 %
utilisation (four sites in global placement, two in detailed) left 8,940 violations after the first detailed
iteration against 10,856 as landed, in 22.1 CPU minutes against 27.6 beside it; it was stopped there.

A trial with the diodes' margin before detailed routing raised from 30 to 60 % (`flow/pre_detail_route.tcl`,
with the padding, RTL of 1ffff70) did not spare the passes after routing: the global routes held 750 antenna
violations, repaired with 2,396 diodes and 800 jumpers, the first detailed pass took 56 CPU minutes against the
21 of every step before it, and 18 antenna violations remained after it. The trial was stopped there and the
margin stays at 30 %.

The transmit top in the same CI run: 2,321 cells after synthesis, 3,206 placed, 28,439 um², 67.6 % utilisation,
setup +0.263 ns at slow, hold +0.079 ns at fast, no route violation, 10.0 CPU minutes. Both tops ran side by side
in 60 minutes of wall time there.

## Bench

`benches/logic.py` runs the cocotb cases on Icarus around the receiver model (README, "Logic"). The case
`count_window` trains a lane with two wires whose eyes are closed (random bits) and watches three wires: at every
one of the 128 sweep windows it sums the checker errors of the words that `word_now` held from 7 to 14 words after
the window started, by the checker's definition written again in Python, and compares the sum with the lane's
count read in the word after the window ends. Under the RTL of 32da69a it passes (384 windows, none wrong), and the
whole bench passes on the RTL of 6c2f09f (14 cases and training_converges at tt, ss and ff, 265 s). With the
training's pipeline allowance at 1 word (a count read a word early) or 3 words (a word late), applied to a copy,
279 and more of the 384 windows differ and the case fails. A framing flag read a word early stops every wire from
locking, which `training_converges` catches; a framing flag read a word late only slows the alignment, and no
case catches it.

The logic fault `tests/faults/rx_checker_no_runs.patch` drops the runs from the registered mismatch word. Applied to
a copy of 32da69a, the stuck-wire case fails.

A design-time `flow/run.sh` of the held-pair RTL on this machine's eight cores, beside other trials, read by
`benches/flow.py --read`: the slice 1,416 cells after synthesis, 2,337 placed, 18,698 um2, 41.1 %, setup +0.273 ns,
hold +0.098 ns, no route violation, 5.8 CPU minutes; the flat receive top 26,138 after synthesis, 38,896 placed,
314,361 um2, 40.9 %, +0.335 ns, +0.116 ns, no route violation, 75.9 CPU minutes in 19 minutes of wall time; the
transmit top as before, +0.263 ns, +0.079 ns, 9.5 CPU minutes. Both tops' checks gave no unlinked instance, no
unconstrained endpoint and both nets connected.
