# armorlane

armorlane is a single-ended die-to-die lane IP in SKY130 at 1.8 V. Sixteen data wires at 2 Gb/s and one forwarded
1 GHz half-rate clock cross 25 mm of fine-line organic substrate between a compute chiplet and an I/O chiplet. Each
wire carries 16 bits per 125 MHz word clock.

The receiver is current-mode. The transmitter drives the wire through a series resistor of about 2 kohm, so the
wire carries a current of about ±0.45 mA and swings only a few tens of millivolts. At the receiver an inverter with
resistive shunt feedback (`rx_tia`) terminates the wire near mid-rail. That first stage is deliberately narrow: its
closed-loop bandwidth from pad current to its output is 491 MHz at tt and its transimpedance at 1 GHz is 8.4 dB
below DC on the extracted layout, falling like one pole, so that the channel's 3 dB and the first stage together lose about 11 dB at 1 GHz.
An inverter CTLE (`rx_ctle`) whose NMOS and PMOS paths are high-passed separately restores the bandwidth. This
follows the low-bandwidth first stage with bandwidth-recovering CTLEs of "A 112-Gb/s -8.2-dBm Sensitivity 4-PAM
Linear TIA in 16-nm CMOS With Co-Packaged Photodiodes" (Patel, Sharif-Bakhtiar and Chan Carusone, IEEE JSSC 2022),
Section II-C and Section IV.

The stage's input resistance is held near 50 ohm for the match, so its bandwidth is set by 6.3 pF of MIM at the
gate. A 17 ohm series resistor at the pad keeps the match at ss, where the input pole falls, and its core's own pole
with its load sits at 2.50 GHz at tt because the CTLE takes its input through a small buffer. The narrow stage costs
input-referred noise at high frequency (54 against 16 pA/rtHz at 1 GHz), which is small against the signal
current. `doc/blocks/frontend.md` gives its figures on the extraction and the schematic against the earlier wide
stage's.

`rx_tia` and `rx_ctle` are drawn together as `rx_frontend` by one Magic script, `layout/rx_frontend.tcl` (259 by
60 um, DRC and LVS clean), and every bench simulates its extraction.

![rx_frontend layout](doc/figures/frontend_layout.png)

Every self-biased inverter of the receive path uses pfet_01v8_lvt, so that the front end keeps its current at slow
silicon, -40 C and 1.71 V, where the regular-threshold devices' thresholds add to more than the supply. `rx_tia` and
the CTLE's input buffer are built from one unit inverter, so their trip points move together over temperature and
supply and the chain's offset at the slicer input stays small at every corner and crossing.

```
 TX chiplet                                            substrate             RX chiplet
 words 16b@125M -> gearbox (RTL) -> tx_serializer 8:1 -> tx_driver -> 25 mm -> rx_frontend -> rx_s2d -> rx_slicer x2 -> rx_demux -> FIFO (RTL)
 1 GHz clock -> tx_clkdiv        -> tx_mux2 (1/0)     -> tx_driver -> 25 mm -> rx_frontend -> rx_clk_s2d -> rx_clkbuf -> rx_delay -> slicer and demux clocks
                                                                                                                      \-> rx_div (RTL clocks)
```

## Blocks

Every block is a SPICE subcircuit in `circuits/`, one block a file, with the reason for each size beside the device.
Supplies are `vdd` and `vss` on every block and follow the signal ports.

| Block | Signal ports | What it does |
|---|---|---|
| `tx_div2` | ck rst q qb | static divide-by-2 with reset |
| `tx_clkdiv` | ck rst ck1g ck1gb ck500 ck500b ck250 ck250b ck125 | clock buffers and dividers to 125 MHz (parent) |
| `tx_mux2` | d0 d1 sel selb y | CMOS 2:1 mux, d1 retimed on the opposite phase |
| `tx_serializer` | d0 .. d7 ck1g ck1gb ck500 ck500b ck250 ck250b y | 8:1 tree of `tx_mux2` (parent), d0 sent first |
| `tx_driver` | d pad | pre-driver, final inverter, series resistor, AC back-termination |
| `io_esd` | pad | kit ESD diodes |
| `rx_tia` | in out | narrow shunt-feedback inverter first stage behind a series resistor |
| `rx_ctle` | in out ctle2 ctle1 ctle0 | input buffer, then an inverter CTLE with code-switched high-pass paths |
| `rx_frontend` | in out tia_out ctle2 ctle1 ctle0 | `rx_tia` then `rx_ctle` (parent), drawn by `layout/rx_frontend.tcl` |
| `rx_s2d` | in cal coarse4 .. coarse0 outp outn | single-to-differential stage, calibration on a low-pass of its input, 5-bit coarse trim |
| `rx_slicer` | inp inn ck trim5 .. trim0 q qb | StrongARM, SR latch, 6-bit trim |
| `rx_demux` | d_even d_odd ck rst q7 .. q0 ck4 | two 1:4 demuxes on one reset divider |
| `rx_clk_s2d` | in ck ckb | limiting clock stage, each of its first two limiters AC coupled and biased at its own trip |
| `rx_clkbuf` | ck ckb ck_out ckb_out | clock buffer for 16 delay lines and `rx_div` |
| `rx_delay` | ck ckb code6 .. code0 ck_d ckb_d | 7-bit delay line of 128 unit loads |
| `rx_div` | ck rst ck250 ck125 | clocks for the receive RTL |

The design record of each block, with its sizing, timing rules and design-time figures, is in `doc/blocks/`, and
each design failure met so far has a note in `doc/design_notes.md`. The plan's review and the test that covers
each of its cases are in `doc/design_review.rst`.

The channel is not IP. `model/channel.py` writes it as a coupled three-line RLGC ladder with skin and dielectric
branches, fitted to a scikit-rf description of the line (`build/channel/channel.sp`, generated).

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, in two tops because the two ends sit on
different chiplets. `armorlane_tx` holds the 16:8 gearboxes and a mode register (mission data, PRBS7 with its own
seed on every wire, or framing: the word 16'h00FF with a marker word on all wires at once). `armorlane_rx` holds a
4-entry FIFO per wire written on `ck4` falling and read on `ck250`, the 8:16 step with a 16-position rotation and a
whole-word delay per wire, a PRBS7 checker that also counts every run of more than 7 equal bits, the offset and
deskew loops, the training sequencer with its time-outs and clock-present detector, and an APB register block. The
sequencer and the registers run on the free-running APB clock. Every clock domain asserts reset asynchronously and
releases it synchronously. `demux_reset` drives the `rst` of every `rx_demux`. Drive the `rst` of `rx_div` from
the chip's reset, never from `demux_reset`: the sequencer holds `demux_reset` high until the clock check passes,
and the clock check counts the `ck125` edges that `rx_div` makes, so on `demux_reset` the lane never trains.

Each wire's FIFO, word path and training state form one wire slice, `armorlane_rx_wire`, which the receive top
instantiates sixteen times around the shared training engine, sequencer and registers. One script, `flow/run.sh`,
takes the slice to its abstract and both tops through the kit's stock OpenROAD flow on sky130hd, at the slow and
fast corners with a 5 % derate; the receive top is still routed flat, with its slices flattened, since the receive
top around sixteen hardened slices does not yet close (`wire_slice_flow` in `signoff/pending`). The `flow` bench
holds the three runs' slack and route violations in CI, and fails on an unlinked instance, an unconstrained
endpoint or an unconnected power grid in either top and on a missing slice view. The constraints carry the boundary windows measured on the transistors
(`flow/boundary_windows.tcl`, generated by `make windows`).
`doc/blocks/logic.md` gives the slice's ports, the receive word path's pipeline, the cell count of each part and the flow's figures.

| Address | Register | Access | Content |
|---|---|---|---|
| 0x000 | CONTROL | RW | [0] start (write 1), [1] skip offset calibration, [2] skip deskew |
| 0x004 | STATUS | R | [3:0] state, [4] busy, [5] done, [6] timed out, [7] clock present, [8] aligned, [9] framing wanted, [15:12] state at time-out |
| 0x008 | OFFSET_FLAGS | R | bit 2w: even slicer of wire w unbalanced at an end code; bit 2w+1: odd slicer |
| 0x00C | WIRE_FLAGS | R | [15:0] widest error-free window under 4 codes, [31:16] alignment failed |
| 0x010 | CTLE | RW | [2:0] CTLE code, reset 7 |
| 0x014 | TIMEOUT | RW | [23:0] APB clocks per waiting state, reset 65536 |
| 0x018 | CLOCK_EDGES | R | [15:0] edges of ck125/8 |
| 0x01C | COARSE_FLAGS | R | bit w: the coarse trim of wire w ended at code 0 or 31 with the wire still unbalanced |
| 0x040 + 4w | DELAY[w] | RW | [6:0] delay code of wire w, reset 64 |
| 0x080 + 4w | TRIM[w] | RW | [5:0] even slicer trim, [13:8] odd slicer trim, reset 32 |
| 0x0C0 + 4w | ALIGN[w] | R | [3:0] rotation, [5:4] word delay |
| 0x100 + 4w | WINDOW[w] | R | [6:0] first code of the widest window, [15:8] its width |
| 0x140 + 4w | COARSE[w] | RW | [4:0] coarse trim of wire w at `rx_s2d`, common to both slicers, sign and magnitude: 16 to 31 source 0 to 15 units, 15 down to 0 sink 0 to 15 units; reset 16 |

The transmitter's registers are MODE (0x000, [1:0]) and IDENTITY (0x004).

The receiver drives three codes to the analog for each wire: the delay code and the fine trims in offset binary, the
coarse trim in sign and magnitude. A higher code of either trim lowers the slicers' threshold, so the slicers give
more ones. The coarse trim at code c moves both slicers' input by c - 16 units for c of 16 and up and by c - 15
units for c of 15 and down: code 31 adds 15 units, code 0 takes away 15, and codes 15 and 16 both leave the input
where it is.

| Code | Port, wire w | Bits | No correction | Step at the slicer |
|---|---|---|---|---|
| Delay | `delay_code[7w+6:7w]` | 7 | none, reset 64 | about 9 ps at ss |
| Fine trim, even and odd slicer | `trims[12w+5:12w]`, `trims[12w+11:12w+6]` | 6 each | 32 | about 1.5 mV |
| Coarse trim at `rx_s2d` | `coarse[5w+4:5w]` | 5 | 16 (reset) or 15 | about 18 mV a unit at tt, 14.7 to 20.3 mV over the corners |

You can write DELAY, TRIM and COARSE before a training that skips the searches; the sequencer's LOAD step moves
the analog codes to them. Once a training finishes, these three registers read the trained codes.
The trained delay codes hold only near the temperature and supply of the training, because the forwarded clock
reaches the slicers through `rx_clk_s2d`, `rx_clkbuf` and `rx_delay`, a path some nanoseconds longer than the
data's, so its sampling instant drifts with temperature and supply. In transistor-lane runs on the extracted front
end, outside the CI benches, codes trained at 25 C and 1.8 V gave bit errors when held at 125 C and 1.71 V or at
-40 C and 1.89 V. Train again (CONTROL bit 0, no reset needed) once the temperature or the supply has moved.

Training runs in this order: clock check, divider and FIFO reset, offset calibration, deskew, a second reset with
framing, and alignment. Before you start a training, put the far transmitter in PRBS7 (its MODE register at 1) and
keep it there until offset calibration ends. In calibration `rx_s2d` reads a heavy low-pass of the CTLE output
(corner about 320 kHz, time constant 0.5 us) instead of the signal, so the trims null the whole chain's offset
together with the mean of what the far transmitter sends. That mean is the eye's centre only for balanced data such
as PRBS7. Offset calibration runs in three steps:

1. It raises `cal` and waits CAL_SETTLE_WORDS word clocks, 512 by default (4.1 us at 8 ns a word, eight time
   constants), for the low-pass to settle. Every fine trim stays at 32 from here until its wire's fine search.
   Steps 2 and 3 then run one wire at a time, wire 0 first, in one search engine that all wires share.
2. It searches the wire's coarse code twice by successive approximation from bit 4 down: first on the even
   slicer's decisions, then on the odd slicer's. Each trial settles for 7 words and then counts one word, 8
   decisions of the slicer searched, and the trial bit stays while that slicer gives fewer than 4 ones. The wire then takes the midpoint of its two results, rounded up: (even + odd + 1) / 2, dropping the
   remainder. One more trial of one word at that code sets the wire's bit in COARSE_FLAGS if the code is 31 and
   both slicers together give 4 ones or fewer of their 16 decisions, or the code is 0 and they give 12 or more.
3. It searches both slicers' fine trims of the wire together by successive approximation on the ones density of
   64 decisions a bit, then checks the codes on either side of the result, which covers the step between codes 31
   and 32. A slicer still unbalanced at code 0 or 63 sets its bit in OFFSET_FLAGS.

The word that a lane's counters see is two words old (the checker's mismatch word and its bit count are each
registered before the add), so every trial waits two more words before its count and counts the same words as the
7 and 8 above; one more word after the count lets the training read it from a register. A wire's searches take 326
word clocks, and offset calibration takes about 5,730 word clocks (45.8 us): the settling wait and sixteen wires in
turn. TIMEOUT counts APB clocks in each waiting state, so a value you write must cover 45.8 us at your APB clock,
2,300 clocks at 50 MHz; the reset value covers it at APB clocks up to 1.4 GHz.

Each coarse search balances one slicer, and the two slicers of a wire differ by their own offsets, so the midpoint
leaves each slicer's fine trim half that difference plus up to one coarse unit, or one and a half units where the
two results lie either side of codes 15 and 16, which add the same. With the transistors' difference of about 30 mV
and unit of 18 mV that is 33 to 42 mV of the fine trim's 47 mV either side. A slicer that needs more sets its bit in
OFFSET_FLAGS.

Deskew then moves every wire's delay code from 0 to 127 one step per word clock, counts checker errors over 128
bits at each code, and moves to the centre of the widest error-free window, again one step per word clock. It runs
on all wires at once, 19 word clocks a code (9 to settle, 8 counted, 1 to read, 1 to decide): 2,432 word clocks
(19.5 us) for the sweep.

If you find COARSE_FLAGS set on many wires, first check that the far transmitter sent PRBS7 through calibration. A
far transmitter that is idle or sends a constant gives the low-pass its idle level, which lies about half the
swing from the eye's centre: either the trims run out (coarse and offset flags), or they reach that level and the
threshold lands at the edge of the eye, where deskew finds no window (window flags). A flag on a single wire means
that its offset lies beyond the coarse range; the fine trims may still have taken the rest, which OFFSET_FLAGS
tells you.

## Link model

`model/link.py` is the NumPy link model. It takes the three coupled lines from the scikit-rf description in
`model/channel.py` and the block figures of one corner, which `model/blocks.py` measures in ngspice: the driver's
step and output impedance with its back-termination, the receiver's input impedance, its transimpedance through
`rx_s2d` at every CTLE code, the chain's offset and its `.noise` result, the slicer's threshold against trim code
and its decision time, and the clock path from `ck1g` to `ck_d` at five delay codes. From them it builds the
victim's pulse response and both neighbours' crosstalk with the real impedances at both ends, and gives the
statistical eye with the front end's noise and 5 ps rms clock jitter, the crosstalk penalty, a noiseless replay of
given sequences, and the decisions that the training loops sample (`model/training.py`). Its error rates are
estimates that rest on that noise and jitter. `doc/model.md` describes it.

## Results

`rx_frontend` is simulated from its extracted layout (capacitance only) in every bench; every other block is its
schematic with junction areas and estimated wire loads. signoff's own tables call these figures "on the schematic",
since each bench holds schematic blocks beside the extracted front end. Transient runs are noiseless and prove no
error rate; each lane run compares 128 bits. The tt, ss and ff columns and the ss, -40 C column are from the
clean-clone CI run of commit bca4a5f (`signoff run` of `signoff/armorlane.toml` and of
`signoff/armorlane_crossings.toml`, which puts the far transmitter at 1.89 V at ss, -40 C), the lane on the codes
that the RTL trained on the model at each point. The fs, 125 C column is from the same CI run where the crossings
configuration runs a bench there (return loss, boost, chain offset, and the model bench's trim step and
crosstalk), and otherwise from design-time `signoff sim` runs of bca4a5f on the crossings' configuration that
`benches/crossings.py` writes. The chain offset at the locked corners is from `signoff sim` runs of 1a5e136, whose
circuits and layout are those of bca4a5f.

| Row | Specification | tt | ss | ff | ss, -40 C, 1.71 V | fs, 125 C, 1.89 V | Bench |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, neighbours toggling | 0 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | `lane` |
| Eye height at the slicer input, differential | 80 mV or more at ss | 683 mV | 261 mV | 1171 mV | 181 mV | 647 mV | `lane` |
| Eye width at the slicer input | 0.5 UI or more at ss (0.65 stretch) | 0.78 UI | 0.77 UI | 0.85 UI | 0.75 UI | 0.81 UI | `lane` |
| Threshold margin at the trained phase (own row) | 40 mV or more | 234 mV | 96 mV | 408 mV | 72 mV | 226 mV | `lane` |
| Even slicer's sampling edge to the odd one's (own row) | 470 to 530 ps | 509 ps | 549 ps | 490 ps | 520 ps | 532 ps | `lane` |
| Energy per bit, with the clock path's share | 60 pJ/bit or less at tt (30 stretch) | 10.3 pJ/bit | 7.8 pJ/bit | 14.5 pJ/bit | 5.4 pJ/bit | 15.0 pJ/bit | `lane` |
| Crosstalk penalty at an estimated 1e-12 (model) | 30 % or less | 6.4 % | 19.0 % | 4.3 % | 24.4 % | 7.9 % | `model` |
| Model against transistors, eye height | 20 % or less | 6.9 % | 1.1 % | 9.9 % | 8.8 % | 14.3 % | `lane` |
| Model against transistors, eye width | 20 % or less | 1.3 % | 3.9 % | 1.2 % | 4.0 % | 1.2 % | `lane` |
| Model's eye centre against the transistors' (own row) | 50 ps or less | 14.1 ps | 18.0 ps | 5.0 ps | 6.5 ps | 15.2 ps | `lane` |
| First stage's bandwidth, pad current to rx_tia's output | 380 to 520 MHz at tt | 491 MHz | 340 MHz | 685 MHz | 410 MHz | 354 MHz | `match` |
| First stage's transimpedance at 1 GHz below DC | 5 to 9 dB at tt | 8.4 dB | 12.2 dB | 5.4 dB | 10.9 dB | 10.5 dB | `match` |
| Return loss to 250 MHz, 50 ohm, pad and ESD | -10 dB or better | -16.4 dB | -12.5 dB | -17.0 dB | -14.4 dB | -13.0 dB | `match` |
| CTLE boost at 1 GHz, code 0 | 1 dB or less at ss | 0.45 dB | -0.63 dB | 0.67 dB | -0.63 dB | 0.03 dB | `ctle` |
| CTLE boost at 1 GHz, code 7 | 7 dB or more at ss | 17.5 dB | 17.3 dB | 16.6 dB | 17.4 dB | 17.1 dB | `ctle` |
| CTLE boost at 1 GHz, code 7, rx_frontend alone into rx_s2d (the drawn block's row) | 7 dB or more at ss | | 17.3 dB | | | | `frontend` |
| Chain offset at the slicer input, no pad current (own row at the crossings) | the fine trim's ±47 mV | -3.5 mV | -2.6 mV | -5.5 mV | +0.4 mV | -15.1 mV | `chain` |
| Slicer trim step (own row) | 1.2 to 1.8 mV | 1.69 mV | 2.15 mV | 1.67 mV | 0.91 mV | 2.89 mV | `model` |
| Deskew range | 600 ps or more | 882 ps | 1104 ps | 741 ps | | | `deskew` |
| Largest and smallest deskew step | 25 ps or less, 0 ps or more | 7.5, 6.5 ps | 9.1, 8.2 ps | 6.3, 5.3 ps | | | `deskew` |
| Clock edges lost and added while the code ramps | 0 and 0 | 0, 0 | 0, 0 | 0, 0 | | | `deskew` |
| Duty error at the slicers, smallest clock, worst of 30 mismatch samples (own row) | 3 % or less | 5.45 % (14 of 30 above 3 %) | | | | | `clock` |
| Slicer offset after trim on the mission path, worst of 30 mismatch samples | 12 mV or less | 4.67 mV, no slicer flagged | | | | | `offset` |
| Slicer offset before trim, sigma of 30 samples (printed) | | 53.8 mV | | | | | `offset` |
| Logic bench failures, calibrations flagged, unknown outputs after reset | 0, 1 or more, 0 | 0, 6, 0 | | | | | `logic` |
| Logic flow, worst of the slice and both tops: setup slack at slow, hold slack at fast, route violations, derate (clean-clone CI of 6408a6d pinned to two cores) | 0 ns or more, 0 ns or more, 0, 5 % | +0.263 ns, +0.079 ns, 0, 5 % | | | | | `flow` |
| rx_frontend DRC errors, LVS, area | 0, match | 0 errors in Magic and KLayout, LVS match, 15,562 um² | | | | | `signoff/rx_frontend.toml` |

The first stage's rows are the specification's nominal figures and are held at tt; the other columns show how the
narrow stage moves with the corner. `doc/blocks/frontend.md` gives its feedback resistance, input resistance and
capacitance, core pole and noise at every point.

The deskew rows (range 600 ps or more, steps of 25 ps or less, monotonic, no edge lost and none added while the code
ramps) are judged at every corner by `deskew`, which reads every code in steady state in one ramp transient. Its
figures and its method are in `doc/blocks/deskew.md`.

The locked corners pair slow silicon with heat and fast silicon with cold. `make crossings` runs each block's
shortest bench once, without mismatch, and the lane at the eight other legal combinations of the specification's
ranges and writes `doc/crossings.md`. Its last whole run, of commit f4251a8, was on the schematic with wire
estimates, before `rx_frontend` was drawn: it carried 128 bits without error in the lane at all eight crossings,
and it missed the even-to-odd sampling interval at two of them, the slicer trim step at six and the first stage's
tt rows at four. On the extraction, design-time `signoff sim` runs of bca4a5f at all eight crossings met the
return loss (-13.0 to -17.3 dB) and the boost (16.2 to 18.3 dB at code 7, 0.52 dB or less at code 0) and held the
chain's offset to -15.1 to +0.4 mV, with the first stage at 354 to 531 MHz and 7.9 to 10.9 dB. The lane on the
extraction ran at ss, -40 C (CI), ff, 125 C, 1.71 V and fs, 125 C, 1.89 V: 128 bits without error at each, with
threshold margins of 72, 137 and 226 mV, and sampling intervals of 520, 536 and 532 ps, the last two outside 470 to
530 ps. The clock bench's drive is set for 83 mV at rx_clk_s2d's input at tt. These stand in `signoff/pending`. The
crossings configuration holds the return loss, boost and chain offset at ss, -40 C and fs, 125 C, the lane and its
sampling interval at ss, -40 C, and the trim step at both.

The trained codes were CTLE 4, 4, 3 and 4 at tt, ss, ff and ss, -40 C (the model's largest eye), coarse codes 16,
17, 16 and 17, fine trims of 42 and 41, 33 and 33, 39 and 39, and 35 and 34, and delay codes 71, 52, 68 and 62 (the
centres of error-free windows on the model). The lane bench prints each code with its reason, and the forwarded
clock's swing at rx_clk_s2d's input at the lane's code (287, 121, 405 and 114 mV).

The planted faults and what catches them:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/rx_delay_swapped_weight.patch` | delay-line decoder weights of code bits 0 and 1 swapped | `delay_steps_monotonic`, the ramp over codes 0 to 15 alone (-7.09 ps at tt in a design-time `signoff sim` of 124a782 with the patch, 6.69 ps without; `deskew_monotonic` on the full ramp gave -6.2 to -9.0 ps under it in the CI run of bca4a5f) |
| `tests/faults/tx_driver_open_termination.patch` | back-termination capacitors returned to the pad, leaving it open | `crosstalk_penalty` in the model (25.7 to 41.3 % over tt, ss and ff in the CI run of bca4a5f, at the codes that the model chooses; caught at ss, 41.3 %) |
| `tests/faults/rx_checker_no_runs.patch` | the checker's registered mismatch word without the runs of eight equal bits | `logic_failures` (stuck wires pass) |
| `tests/faults/rx_frontend_unstrapped_finger.patch` | the drawing script's strap loop for rx_tia's NMOS strips stops one strip short, so eight fingers' sources float | LVS in `signoff/rx_frontend.toml` (27 NMOS groups in the layout against 19, the floating sources on nets of their own; DRC still passes) |

Calibration runs on the mission path, with rx_s2d on a low-pass of the CTLE output, and a coarse trim at rx_s2d
takes the chain's common spread before each slicer's fine trim (`doc/blocks/slicer.md`). The offset rows come from
the same CI run, with the extracted front end under mismatch: 4.67 mV worst after trim and a raw sigma of 53.8 mV,
against 4.35 and 47.3 mV on the schematic in the CI run of 4aac0c0.

Not yet built, and listed in `signoff/pending` with the reason: a slicer trim step that holds at ss, and the
`datasheet` target.

![Eye at the slicer input, slow corner](doc/figures/lane_eye_ss.png)

The eyes at ss (above) and tt (`doc/figures/lane_eye_tt.png`) were drawn by `benches/lane.py --analyse --plot` from
the lane folders of a clean-clone CI run of bca4a5f, on the extracted front end, whose figures are the table's. The channel's loss and
crosstalk are in `doc/figures/channel_loss.png` (-3.0 dB, far-end crosstalk -26 dB and near-end crosstalk -21 dB at
1 GHz, from the ladder in ngspice), and the model's statistical eye and bathtub at tt, CTLE code 7, in
`doc/figures/budget_eye.png` (`make budget` on the narrow front end's parameter set of d00eb42, schematic), and a
training trace with the coarse codes in `doc/figures/training_trace.png` (`make train`, the RTL around the model of
tt, on the parameter sets of 74d62fb). Neither was drawn again on the extraction.

## Set-up and use

You need `ngspice`, `iverilog`, `magic`, `yosys`, `openroad` and `signoff` on the PATH (signoff also runs `netgen`
and `klayout`), OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, and `make`. `signoff` is the
project's sign-off command (`signoff help`); only a run whose last line is `SIGNOFF PASS` is signed off. On a fresh
machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | builds the Python environment and the channel, then runs the lane bench at one corner: block simulations, the link model, training in Icarus, the transistor lane and the model's agreement |
| `make test` | runs the tests, then `signoff run` on every configuration in `signoff/` with the logic flow beside them (the `flow` bench waits for that run), then prints `signoff/pending` |

Other targets:

| Target | What it does |
|---|---|
| `make model`, `make match`, `make tia`, `make ctle`, `make deskew`, `make clock` | one bench at one corner (`CORNER=tt`, `ss` or `ff`); `tia` prints the first stage's RF, gain, input resistance and capacitance, core pole and noise |
| `make offset` | the offset bench with its 30 mismatch samples at tt (`doc/blocks/slicer.md`) |
| `make offset200` | the offset bench with 200 mismatch samples, outside CI (about 2 CPU hours at the rate of the 30-sample runs in `doc/blocks/slicer.md`, not timed at 200; `JOBS=N` keeps it to N cores); its run of ee246c9, on an earlier deck, gave 6.66 mV worst after trim, a raw sigma of 50.9 mV and no slicer flagged (`doc/blocks/slicer.md`) |
| `make crossings` | each block's shortest bench and the lane at the eight crossings of the specification's ranges, outside CI, into `doc/crossings.md` (56 minutes on 8 cores for the run of f4251a8); `benches/crossings.py --rerun BENCH CROSSING` runs one case again and names it in the record |
| `make train` | the logic bench in cocotb on Icarus, training around the model of every corner, with the training trace |
| `make budget` | the link budget and statistical eye at `tests/cases/parameters_$(CORNER).json` |
| `make layout` | draws `rx_frontend` from `layout/rx_frontend.tcl`, runs `signoff run signoff/rx_frontend.toml` (DRC, LVS, extraction, the block's boost row and its layout fault), then `match` and `ctle` on the extraction at tt, and draws `doc/figures/frontend_layout.png` with KLayout's Python module (`$PYTHON_EXE`) |
| `make flow` | the kit's OpenROAD flow on the wire slice and both logic tops (`flow/run.sh`: the receive top beside the slice and then the transmit top, a thread for every core each, into `build/flow/`) and the flow bench's figures (`benches/flow.py`; `--read` reads finished runs) |
| `make windows` | measures the boundary windows at ss and ff on transistors into `flow/boundary_windows.tcl`, which the flow's constraints read |
| `make cells` | the cell count of each receive part and of both tops (Yosys onto sky130_fd_sc_hd at tt, outside the flow) |
| `make tables` | gm/ID, current density, intrinsic gain and fT of the four transistors at the lengths the circuits use, and the fan-out-of-four delay of the design's inverters, at tt, ss and ff, into `doc/tables/` (`benches/tables.py`; each file names the commit that made it) |
| `make datasheet` | not built yet; it says so and stands in `signoff/pending` |

The lane bench, `benches/lane.py`, serves two signoff benches. As `model` (`--bench model`) it runs the block
simulations at the corner through the netlists that `signoff` hands it and prints the model's figures. As `lane` it
goes on: it chooses the CTLE code from the model's eye, trains the RTL in Icarus around the model
(`benches/logic.py --train`), runs the transistor lane on the trained codes and prints `bit_errors`,
`bits_compared`, `eye_height_mv`, `eye_width_ui`, `threshold_margin_mv`, `energy_pj_per_bit` and the model's
agreement. `--codes FILE` runs the lane on given codes instead. To measure an earlier run again and draw its eye,
give it the run's folder:

    .venv/bin/python benches/lane.py --analyse build/signoff/armorlane.sim.lane/spec/lane/tt --plot eye.png

Under `make signoff` (and so `make test`), each configuration gets a new block store in `build/block_store/`
(`model/block_store.py`): a block deck whose text, top-level netlist lines and reached subcircuits match one already
run in that sign-off run takes its output from the store instead of simulating again, and prints so. The model bench
thus reuses the lane bench's block simulations at each corner, and a fault planted in the transmitter simulates only
the decks that reach it. A bench run on its own (`make model`, `signoff sim`) has no store.

The parameter sets in `tests/cases/parameters_*.json` are written by `model/blocks.py` at each corner (each file
says so) and let the logic bench train around the model of every corner without ngspice. They were made on the
schematic of 74d62fb, before `rx_frontend` was drawn; the model and lane benches measure their own on the
extraction at every run.

Bench times on one core, from the runs of bca4a5f on an otherwise idle machine: the lane bench about 6 minutes at
tt and 10 at ff, of which about 3 are the block simulations (1.7 of them the slicer deck behind rx_s2d; the clock
deck runs again where the chosen CTLE code is not 7) and under 1 the model and training; the model bench about 3;
the logic bench about 5; the deskew bench 9 to 10; the offset bench about 2.4 a sample, 30 samples at tt (a signoff sim of 918abdf on two idle cores), since
cut to about four fifths by shorter fine trials (`doc/design_notes.md`); the clock
bench about 0.3 a sample, 30 samples at tt; `tia`, `match`, `ctle`, `chain` and `frontend` a few seconds each; the
drawing, DRC, LVS and extraction of `rx_frontend` under a minute. The clean-clone `.ci/run` of commit bca4a5f took
70.9 minutes pinned to two cores (`taskset -c 0,1`: 2.3 of tests, 52.4 of the main phase of `signoff run` with the
crossings and `rx_frontend` configurations beside it, 15.7 of fault reruns) and 31.0 minutes on the other six cores
of the same machine at the same time (19.4 of main phase, 8.8 of fault reruns); its figures are the table's. The
clean-clone run of da3b14b, whose changes after bca4a5f are records and the eye plot's label, took 28.8 minutes alone on eight cores (2.4 of tests, 15.9
of main phase, 9.9 of fault reruns) with the same figures.
With the logic's flow in it, CI took 108.7 minutes alone on eight cores for e10a8b0 and 34.4 minutes for 0b6b92a,
and 112.4 minutes pinned to two cores for 0b6b92a. The clean-clone runs of b3750fe (the receive RTL split into wire slices, the
receive top still routed flat) passed in 24.5 minutes and 138.3 CPU minutes alone on eight cores and in 74.5 minutes
and 143.8 CPU minutes pinned to two cores. The newest are of 6408a6d (the wire slice hardened on its own as a third
flow run, the held byte pair, the tops' checks; the receive top still flat), each alone on the machine with an empty
HOME and `CI=true`, timed by `/usr/bin/time -v` around `.ci/run`. Pinned to two cores (`taskset -c 0,1`) it passed
in 92.4 minutes and 179.1 CPU minutes (user 177.0, system 2.1), past the bar of 90: the slice took 12 minutes of
wall time and 5.3 CPU minutes, the transmit top 16 and 9.0 after it, and the flat receive top 85 and 69.0, with one
antenna violation repaired by a further detailed pass. On eight cores it passed in 31.1 minutes, past the bar of 30, taking 181.6 CPU
minutes (user 178.9, system 2.8); the receive top took 24 minutes of wall time and 71.9 CPU
minutes. The clean-clone run of 44eef97, whose changes after 6408a6d are documents only, passed pinned to two cores
in 112.0 minutes and 220.1 CPU minutes (user 217.8, system 2.3), alone on the machine with an empty HOME: the flat
receive top took 103 minutes of wall time and 83.1 CPU minutes, the transmit top 19 and 10.7, the slice 5.2 CPU
minutes. The same design thus ran from 92 to 112 minutes on two cores, within 8 minutes of the 120-minute limit.
`ci_time` stands in `signoff/pending` with these figures; the flow's aim of about 45 CPU minutes waits for the
hardened receive top (`wire_slice_flow`).
Every figure not yet met, and every part of the specification not yet built, stands in `signoff/pending`, which `make test` prints.
