# Design notes

These notes record each design failure met while the lane was built, with its cause and fix, and the order in
which the lane was brought up. Figures here are from the schematic with wire estimates, noiseless and without
mismatch, unless a note says otherwise. Block figures come from working runs made while each block was designed;
the scripts of those runs are not kept in the project, so only the benches in `benches/` and the tests in `tests/`
reproduce figures. The design record of each block is in `doc/blocks/`.

## Lane bring-up

The transmit logic (`tx_div2`, `tx_mux2`, `tx_clkdiv`, `tx_serializer`) was benched alone first and went into the
lane as transistors from the start. The lane was then closed at tt with behavioural stand-ins
(`benches/standins/`) for the driver, the ESD pair and every receive block, and the stand-ins were swapped for
transistors in this order:

| Step | Transistor blocks added | Result at tt |
|---|---|---|
| 1 | transmit logic, all else stand-ins | 0 errors in 152 bits, after the three fixes below |
| 2 | `tx_driver`, `io_esd` | 0 errors in 152 bits |
| 3 | `rx_tia`, `rx_ctle` | did not finish: the transient stalled near 0.4 ns |
| 4 | every remaining block at once | stalled at 26 ps, then 57 errors in 152 bits, then 0 errors after the fixes below |

Step 3 was not repeated in isolation. Once every receive block existed, the whole transistor lane was run and the
stall was traced there (the `io_esd` entry below). The first run of the whole lane that finished (delay code 40)
had an open eye only in the inverted sense and 57 errors in 152 bits. With the slicer inputs crossed and the clock
path settled it gave 0 errors in 152 bits at tt and ff at delay code 80, and 25 errors at ss, where the slicer
clock sat 153 ps after the eye centre. The delay codes in `benches/lane.py` were then set per corner from those
sampling offsets.

## Failures and fixes

**Lane bench**

- The first bit compare took the received stream as the later one and searched latency the wrong way, so a
  correct stand-in lane showed 40 errors in 87 bits. The compare now searches the offset of the received stream
  into the sent one, with a test in each order.
- The stand-in delay line, a terminated transmission line, halved the clock swing at the slicers. The stand-in now
  buffers both ends.
- An AC-coupled clock stage with a 40 ns time constant (the first stand-in) was still settling from the operating
  point, where the forwarded clock sits at one level. The clock's crossings drifted by about 2.5 ps a period and its
  duty cycle was 72 %, so the odd slicer sampled on edges (18 errors in 152 bits). The lane now releases the
  receive reset after the clock path has settled, and the real `rx_clk_s2d` has a 10 ns time constant.
- The first data launch, 0.6 ns after the nominal clock edge, fell 50 ps ahead of the window that `tx_serializer`
  needs (0 to 2.5 ns after `ck250` rises). The bench now changes each word 3.5 ns after the clock edge that
  follows reset release, as the serializer's timing rule gives.
- The front end inverts (the shunt-feedback stage inverts and the CTLE does not restore it), so the first whole
  lane decided every bit inverted and the eye measure refused the waveform. The slicers now take `rx_s2d`'s
  outputs crossed, and the eye is measured on the slicer's own inputs.
- `rx_clk_s2d` was AC coupled with a 10 ns time constant. From the operating point, where the forwarded clock sits
  at one level, the recovered clock drifted by 2 to 5 ps a period for 30 ns and its duty cycle started near 60 %,
  which broke the odd bits. The bias resistor is now 12.5 kohm (2.5 ns, a 64 MHz corner), and the lane releases
  the receive reset 20 ns after start.
- The first whole lane sampled 224 ps after the eye centre at delay code 40. Code 80 puts it 1 ps from the centre
  at tt.
- The default sparse solver took 50 s for 0.6 ns of a lane with three front ends. KLU (`.options klu`) halves it;
  the lane has no `.noise` analysis, where KLU is unsafe.
- The two neighbours ran PRBS7 from seeds 0x35 and 0x5A, which give the victim's sequence shifted, so the right
  neighbour was the left one a bit late. Every edge the two had in common went in opposite directions and their
  crosstalk cancelled. Each neighbour now runs its own polynomial (x^7 + x^3 + 1 on the left, x^7 + x^4 + 1 on the
  right), and the bench counts the four pairings of common edges over the compared bits and fails if one is
  missing. With the old timing at tt, the eye fell from 830 to 732 mV and from 0.82 to 0.78 UI.
- The neighbours' bits came from sources at a fixed phase, 107 ps ahead of the victim's edges at tt and half a UI
  away at ss. Each neighbour now passes through a `tx_mux2` on `ck1g`, the last rank of its serializer, so its
  edges follow the victim's at every corner (under 1 ps apart at tt and ss). The bench prints the skew and fails
  beyond a quarter UI.
- The lane took 24.7 CPU minutes at tt. The step was held to 5 ps because ngspice steps no further than the print
  step without a maximum, and the operating point took 1500 Newton iterations of gmin stepping at tt and 5100 at ff,
  where gmin stepping failed twice before source stepping. The bench now lets the truncation error set the step
  (maximum 50 ps, `trtol` 14, `abstol` 1 nA, `vntol` 0.1 mV), goes straight to source stepping, saves only the
  vectors it reads, compares 128 bits instead of 152, and loads the clock tree with `rx_div`'s input stage in place
  of the whole divider, whose outputs clock only the receive logic. The receive reset is released once the forwarded
  clock at the slicers has settled to about 3 ps, which takes 12.5 ns at ff, 16 ns at tt and 21 ns at ss, in place of
  20.4 ns at every corner.
  With the old neighbours at tt the eye moved from 833.2 to 824.7 mV (-1.0 %) and from 0.82 to 0.81 UI, the energy
  from 8.373 to 8.370 pJ/bit, and the slicer clocks came about 14 ps later against the eye centre; ngspice took
  6.3 CPU minutes against 24.7. With the new neighbours the bench took 6.3, 5.4 and 9.6 CPU minutes at tt, ss and
  ff on a shared machine, and gave 873, 607 and 1104 mV, 0.73, 0.68 and 0.74 UI, and 0 errors in 128 bits at each.

**Logic and link model**

- The offset search in the RTL kept a trial bit while the ones were too many, as if a higher trim code raised the
  slicer's threshold, and the bench's stand-in receiver agreed with it. `rx_slicer` does the opposite: its threshold
  falls by about 1.6 mV a code (block simulations at tt, ss and ff). Around the model of tt, all 32 slicers ran to
  code 63 and were flagged. The search now keeps a trial bit while the ones are too few, and the stand-in follows
  the slicer.
- The model's receiver gave the training bench its words two 250 MHz cycles late, which cannot carry a wire that
  arrives a whole word late, so the training case with skewed wires stopped before it began. The latency is now
  five cycles.
- The model's receiver kept only cursors above 1e-4 of the pulse peak. With the 10 pF back-termination the pulse has
  a tail about 40 UI long whose small cursors add up to about 2 mV, so the receiver and the replay disagreed. The
  tail now keeps cursors above 1e-5; the head keeps the old cut, because its far ripple would only add latency.
- The model's list of delay codes inside the eye compared a sampling time that held whole UIs of wire skew with an
  eye one UI wide, so a wire a few bits late had no codes inside its eye. Whole UIs of skew are now taken off first.

**io_esd**

- With the plain `diode_pw2nd_05v5` and `diode_pd2nw_05v5`, whose series resistance is 0.6 nohm, the whole lane
  stopped at 26 ps with "timestep too small" at the pd2nw diode of a neighbour's pad, and without KLU it crawled at
  about a minute per 0.6 ns. The kit's ESD flavour of the same diodes adds a 1.1 ohm access resistance and scales
  the area by 1.54. The block now uses it with the area divided by 1.54, so the junctions and the capacitance are
  unchanged, and the same three-front-end deck runs about nine times faster (2.9 s against 25.7 s for 0.6 ns, both with KLU).

**Deskew bench**

- `m=` on a subcircuit instance is not reliable for the kit's MOSFETs: in a one-device deck it left the DC current
  unscaled, while a gate-charge check scaled correctly. The first deskew bench used it for the other 15 delay-line
  inputs and for the two slicer clocks on each phase. The replica now carries `m=15` on its devices (`benches/fixtures/rx_delay_input.sp`, shared with
  the lane) and the slicer clock loads are separate instances.
- The code ramp built each bit's PWL as one `alter` list. ngspice kept only 998 of the 1018 points of bit 0's list,
  so the ramp ended 5, 3, 1 and never returned to 0, and the edge count alone could not see it. The bench now reads
  the code at the pins and fails unless it is the whole ramp, and bit 0 comes from a pulse train.
- One steady-state transient of the ramp with a fixed 10 ps step, one step every 8 ns up and back, cost 35 to 52
  CPU minutes a corner, because the clock keeps all 560 devices of the deck switching. Steps every 4 and 5 ns without
  a time-step limit were not accurate enough. The cost was in the transient's length, not in the step: the bench
  now steps every 3.5 to 5 ns up (set from the longest delay at the corner), comes down one step a clock period,
  and keeps the 10 ps step, for 6 to 9 CPU minutes a corner.
- The first version of that deck stepped every 3.5 ns at tt and read the edge that entered 0.3 ns after the code
  pins changed. After a carry (15 to 16, 63 to 64, 111 to 112) that edge read 2.4 to 4.4 ps slow, because the
  unit lines take about 0.8 ns to settle, and the steps around 112 came out 9.03 and 5.59 ps against 7.48 and
  6.45 ps. The deck now puts the first edge it reads a whole period after the step, and the measure skips edges
  that entered less than 0.6 ns after the pins changed.
- At ff, -40 C the deck's operating point came from gmin stepping with the cross-coupled clock pairs half-way
  (ck_tree 0.58 V, ck_d and ckb_d both 0.89 V), so ckb_d rose before its first input edge and the count took one
  lost and two added edges, with every ckb_d delay a period short. Nodesets on the clock path and on both chains,
  in the state that a low clock gives, now lead the operating point; gmin stepping is no longer needed there.
- Code 0 at the start of that deck held only 2.5 ns at ss, shorter than its delay plus the second phase, so it had
  no settled edge and the script failed. Code 0 now holds a step interval and two periods.

**Offset bench** (`doc/blocks/slicer.md`)

- The first raw and trimmed searches moved 0.5 and 0.25 mV a decision from zero for 60 and 48 ns. They could not
  reach more than 30 and 12 mV, and their mean read -26 mV and -10 mV in every sample, a ramp and not a threshold.
  The search then moved 2 mV a decision for 40 ns, which one sample of 30 (raw near -95 mV) still could not
  reach. It now moves 4 mV a decision for 40 ns, then 0.5 mV, and a search whose decisions never change in its
  window prints no offset.
- Even then the decisions did not dither by one step: they went round a band of about 4.5 mV (tt, no mismatch),
  because the chain's threshold depends on its last decision by that much. The threshold is taken as the middle of
  the band. The memory is in the chain of rx_s2d and two slicers that share its outputs; it is not yet traced.
- In calibration, with no mismatch, the raw offset at trim 32 is -31.5 mV, while rx_s2d's outputs are equal at DC.
  The trim search trains code 12, so 20 of the 32 codes on that side are spent before any mismatch. The slicer
  alone, behind 300 ohm on both inputs, read -1.3 mV at code 32 in the block simulations; the difference here is
  the source, rx_s2d, whose two outputs differ in impedance (one is its feedback inverter's input, the other its
  output) and take the two slicers' kickback. That cause is inferred from this difference and not yet shown by a
  run that changes only the source. Not mended yet.
- ngspice control language: `<` and `>` in a `let` line are redirections, and `gt` binds tighter than `-`, so
  comparisons use `lt` and `gt` with parentheses. Vectors made after `op` vanish after the next `tran`, so every
  loop variable is made before `op`.
- The bench took 26.5 and 27.2 CPU minutes for its 30 samples on three cores here; the 45 to 58 minutes given
  for CI were its folders' wall times summed on a loaded machine, not CPU time. Shorter trials
  against the deck of 0b6b92a changed figures. Searches of 16 mV a decision for 12, 14 or 16 ns and 4 mV for 6 to 8 ns,
  with the band over 20 ns from 10 ns after the 4 mV steps, moved the offsets by up to 1.80, 1.75 and 1.70 mV (the raw
  and trimmed searches alone at the trained codes, 30, 30 and 9 samples), since the band that a search goes round
  depends on its path; the band over 40 to 58 ns of the same search moved them by up to 0.40 mV. In the old deck's own
  trial transients, decisions counted from 11 ns would have trained sample 12 one odd code apart, and from 10 ns sample
  24 too; 2, 3, 4 or 6 decisions in every fine trial changed a code in sample 4 or 12, where a slicer decides both ways
  at its code, and one decision kept the codes only because the choice nearest to half then always ties. The coarse
  trials' decisions all agreed from the fourth. These were design-time runs and scripts, not kept: ngspice on the
  project's kit header with the same extraction and schematics, which printed the old deck's figures to the last digit
  in all 30 samples. What landed changes no figure: a trial at codes already run takes that trial's decisions, a trial
  stops after two agreeing decisions, and the solver is KLU (Single-to-differential stages and slicer, Offset bench, Run
  time).

**Offsets on the mission path** (`doc/blocks/slicer.md`)

- The systematic offset in calibration is now traced. A copy of the offset deck that ran only its raw search, at tt
  without mismatch (a design-time probe, not kept), changed only the slicers' source: two ideal 0.9 V sources behind 300 ohm gave -1.10 and -1.18 mV (even, odd), behind 1 kohm -1.19 and
  -1.27 mV, and rx_s2d gave +20.35 and +20.45 mV (the slicers now take rx_s2d's outputs crossed, as in the lane,
  so the old -30 mV reads positive). rx_s2d's outputs are equal at DC to 0.4 mV, so about 21 mV is the slicers'
  kickback: rx_s2d's output impedances differ (a current into outn moves outn - outp by 1264 ohm, one into outp by
  76 ohm at low frequency), so the common-mode charge that both slicers kick back turns into a differential
  offset. It is budgeted, not mended: the mission path carries the same kickback, so calibration on it nulls it,
  and the coarse trim's range holds it (about one coarse step).
- The first mismatch run on the mission path read a raw sigma near 80 mV at the slicer, and 27 mV at the CTLE
  output alone at code 3 (42 mV at code 7). The kit scales a device's mismatch by its `mult` parameter, not by the
  instance multiplier `m`, and rx_ctle and rx_tia carried `m=N` alone, so every array was simulated with the
  mismatch of one unit. With `mult=N` beside each `m=N` (as rx_s2d and rx_slicer had it) the CTLE output reads
  12.8 mV sigma at code 3 and the slicer 50 mV, in an operating-point run of 30 seeds. rx_delay still carries `m=N`
  alone; no bench runs it under mismatch.
- Even with the arrays right, the CTLE's high-pass branches set most of the spread: their DC current is the
  difference of an NMOS and a PMOS biased from a separate trip-point generator, and the branch's DC gain into the
  CTLE's feedback resistor is high. At code 0 the CTLE output spread is a third of code 3's. The spread at the
  slicer (50 mV sigma) is larger than the 35 mV that rx_s2d alone was expected to bring, so the coarse trim's range
  was widened from the ±120 mV first planned to about ±260 mV.
- The first coarse trim, offset-binary with a fixed sink of 16 units, read -16 mV at code 16: the 16 sources sat
  behind their source switches and the PMOS diode did not. The diodes now carry always-on copies of a unit's
  switches. That design also drew 16 units from each side at every code, about 0.4 mA at the 13 uA units that an
  18 mV step needs, so the trim is now sign and magnitude: it draws current only as far as it corrects.
- The first offset deck on the mission path took 5.7 CPU minutes a sample without mismatch, against 2.8 before:
  the front end and the coarse trim add about 60 % to each step, and the 15 ps step limit held most steps. A 30 ps
  limit moved the raw offset by 0.24 mV at 60 % of the time; the searches are now 60 ns (16 mV a decision for
  20 ns, 4 mV for 10 ns, then 0.5 mV), and a fine trial counts 16 decisions after 16 ns, since the bench has no
  noise. The rule that flags a slicer counted 64 decisions; it now takes more than three quarters of the
  decisions on one side, whatever their number.
- A fine trial of 16 ns and 16 decisions made the offset bench the largest single cost of CI (about 2.4 CPU minutes
  a sample, 30 samples). With 10 ns and 8 decisions, signoff sim of samples 1 to 4 trained the same codes and printed
  the same offsets to the last digit as the clean-clone CI of 918abdf; with 8 ns, samples 3 and 4 trained one fine
  code off (1.83 against 0.50 mV after trim at sample 3), since the kickback's share of the threshold is still
  building up. A fine trial is now 12 ns and 8 decisions, 420 ns of simulation a sample against 528.
- The block simulations' slicer deck now runs in the calibration configuration (the front end with no pad
  current, rx_s2d, both slicers clocked), in place of one slicer behind 300 ohm (design review X3). With rx_s2d in
  calibration it failed its settling check by 1.7 mV, and by 2.2 mV with rx_s2d on the CTLE output: behind rx_s2d
  the decisions go round a band of about 4.5 mV, and a search of 0.4 mV a cycle takes about 22 cycles to go round
  it, longer than the half-windows that the check compares. The deck now searches 1 mV a cycle, takes the middle
  of the band over the last 24 cycles (as the offset bench does) and checks the middles of the two halves against
  1.1 mV. It keeps rx_s2d on the CTLE output, the same level with no pad current as the low-pass gives; the offset
  bench measures what is left between the two.
- The first clean-clone CI run of this landing, beside the 200-sample offset run on six cores, stopped the lane at
  ss, -40 C after its 30-minute limit: the model's stage now takes 9 to 11 CPU minutes, 6 of them the slicer deck
  behind rx_s2d. The lane's limit is 50 minutes and the model bench's 30.
- The decision-time deck behind rx_s2d failed at its second clock edge: the kickback's share of the threshold
  (about 20 mV) builds up over the first cycles, so the first decisions did not follow a 10 mV input. The deck now
  runs 16 cycles before it times the decisions.

**Crossings** (`doc/crossings.md`)

- The return loss was -8.56 dB at ss, -40 C, 1.71 V, with Rin 73.8 ohm, and -9.82 dB at ff with high resistors and
  capacitors (Rin 70 ohm). At ss, -40 C the regular-threshold inverters of the front end ran near subthreshold
  (rx_ctle 0.22 mA against 1.82 mA at ss, 125 C), and the forwarded clock never passed `rx_clk_s2d` in the model
  bench's clock deck, so the lane stopped there. Fixed by the front end of lvt-PMOS units below.
- The chain's offset at the slicer input (`benches/chain.sp`) was -64, -64 and +122 mV at tt, ss and ff and up to
  +259, +436 and +495 mV at ff, 125 C, 1.71 V, sf, 125 C, 1.89 V and fs, 125 C, 1.89 V, with the far transmitter
  at the middle of its swing (`signoff sim` runs of commit 4878d88, schematic). rx_tia's 2.25 um NMOS and the
  CTLE's short unit moved their trip points apart by up to 100 mV when hot, and the CTLE and rx_s2d multiplied the
  difference. Fixed by the tracking unit below: -17 to +2.4 mV at zero pad current.
- The lane of that design at the eight crossings (`make crossings` of commit 4878d88, stopped after its lane runs):
  0 errors with threshold margins of 199, 1044 and 704 mV at ss with low passives, ff with high passives and sf,
  125 C; the model stage stopped at ss, -40 C, ff, 125 C and fs, 125 C, where the forwarded clock never passed
  `rx_clk_s2d`; training did not finish at fs, -40 C; and ngspice stopped at sf, -40 C.
- The model bench's block simulations stopped at 7 of the 8 crossings. Its slicer trim search started from the
  threshold expected at 1.6 mV a code and could move 16 mV in its first window; its clock deck read each code in a
  window sized for the locked corners. Fixed in `model/blocks.py`: every trim window searches at 3.2 mV a decision
  before the 0.4 mV steps (24 cycles in the first window, now 80 cycles, and 10 in the others, now 40), and the
  search reads q only late in each period. Near its threshold the slicer resolved more than 0.45 ns after the edge
  at ss, -40 C, and a search on q at every instant settled where decisions came late. It takes q's sign, because q
  overshoots the supply by 30 mV and would step up and down unequally. The settling check allows just over one fine
  step (0.45 mV), since the dither slips by one step now and then (0.40 mV at ss) and the threshold at code 0 creeps
  by 0.04 mV a cycle at ss, -40 C. The clock deck's first window is 16 ns, because the AC-coupled clock receiver
  starts up to 10 ns after the supply at ss. With the first design's circuits these changes left the model's
  figures at tt, ss and ff as in the CI run of e50b75c (crosstalk 11.2, 15.0 and 8.6 %).
- At ff, 125 C, 1.71 V the clock deck of the model bench found an operating point with the clock transmitter's pad
  at -4.3 V, the receive pad at -1.4 V and 0.41 A from the supply, in both designs, and the clock never toggled.
  `tx_driver`'s RS is res_xhigh_po, whose voltage coefficient its comment already warns about. At fs, -40 C, 1.71 V
  the same deck ran past the lane bench's 30-minute limit in `make crossings` of commit 92ff2e9. Fixed by a
  `.nodeset` of both pads and the driver's output at mid-rail in the clock deck: the lane at ff, 125 C, 1.71 V then
  carried 128 bits without error (margin 234 mV), the model bench at fs, -40 C finished within 4 minutes, and the
  lane at tt gave the same figures to the last digit (`signoff sim` runs). The lane deck's own operating point, by
  source stepping, was right at ff, 125 C without it.
- With the mid-rail start, the lane at fs, -40 C, 1.71 V still stalled in `make crossings` of c538efa: its second
  clock deck, at the chosen CTLE code 5, failed gmin and source stepping, went on from the transient operating point
  and ran past the 30-minute limit. The same deck finished in under 3 minutes with reltol 1e-3 or with method gear
  (design-time runs of the stalled deck). Neither was adopted: the clock deck's 1 Gohm shunt at every node (commit
  d842c53, `.options rshunt=1e9`, added for a false operating point at sf, 125 C) also ended the stall, and the lane
  then finished at all eight crossings in `make crossings` of d842c53. A design-time run of the clock deck at
  fs, -40 C, 1.71 V and CTLE code 5 on the circuits of 46b7de5 finished in 99 CPU seconds. The clock deck's comment
  names this case beside the option.
- The lane at ff with high passives (-40 C, 1.89 V, high resistors and capacitors) carried 128 bits without error
  with a 918 mV margin, but the model's eye height was 28.7 % above the lane's: the chain's gain is highest there
  and its largest swings compress (see the second attempt below). The crossings configuration does not hold this
  point; the model rows hold at tt, ss and ff.

**Forwarded clock's duty cycle** (`doc/blocks/deskew.md`)

- In the lanes of the clean-clone CI of 839d219 the even slicer's sampling edge led the odd one's by 527 to 599 ps
  with no mismatch (design review X8). Design-time runs of the model's clock deck at CTLE code 7, with ckb_d and
  the inner nodes saved (not kept), traced it: rx_clk_s2d's input is symmetric about its mean (50.0 % of the time
  above it at tt), and the interval grows in rx_clk_s2d. Its first limiter decided at a replica's trip, the
  second and third followed at their own trips, and the ckb path's pass gate made ckb rise 22 to 38 ps after the
  ck path's three inverters; rx_clkbuf and rx_delay moved the interval by -10 to +4 ps. Under mismatch the replica
  sat about 14 mV from the limiter (design review Y5), and the new clock bench read up to 24.2 % duty error at the
  smallest clock (83 mV), with 9 of 30 samples not toggling at all within 10 ns.
- First attempt, a duty-cycle corrector after the second limiter (a ramp through a resistor, AC-coupled onto a
  node that a degenerated five-transistor error amplifier drives from the low-passed ck and ckb, 15 uA): 495 ps
  from 14 ns at tt and 83 mV, but at ss and 83 mV no ck_d edges from 8 to 11 ns, then 356 to 547 ps to 24 ns.
  Biasing the first limiter's input from the error amplifier instead gives a loop gain inversely proportional to
  the clock's slope at the crossing, which spans 13 times (0.24 V/ns at 83 mV to 3.2 V/ns at ff), so a loop stable
  at the smallest clock would settle too slowly at the largest.
- Second attempt, each of the first two limiters AC-coupled and biased at its own trip by a 50 kohm feedback
  resistor, the replica gone: the interval at ck_d settled at 506, 534, 507 and 512 to 517 ps at tt, ss, ff and
  ss, -40 C (clock deck, code 7), and the clock bench's 30 samples read 0.26 to 6.21 % (1.73 % sigma) against 24.2 %.
- Third attempt, the second design with the third limiter AC-coupled and its trip set by an integrating error
  amplifier on the low-passed ck and ckb, then on ck against half the supply: 497 to 505 ps at tt and ff, but at ss
  and ss, -40 C the loop took past 30 ns (549 and 522 ps at 18 and 30 ns at ss, -40 C) and faster amplifiers lost
  the clock at ss, -40 C; balancing ck's and ckb's averages is not the interval where the two are not complements.
  Not adopted.
- Landed: the second attempt with the ck path's first inverter at half width (n 2 / p 6 um), which delays ck's
  rise as the pass gate delays ckb's: 502, 534, 505 and 505 ps at tt, ss, ff and ss, -40 C (clock deck, code 7;
  533.6 ps at ss is 3.6 ps beyond the row's 530), settled within 3 ps by 18 ns, so the lane's receive reset comes
  at 18.4, 20.4 and 16.4 ns at tt, ss and ff. In design-time lanes on these circuits (`signoff sim` of the lane
  at tt, ss, ff and ss, -40 C) the interval read 512.4, 539.6, 493.4 and 513.2 ps, 0 errors of 128 each. At the smallest clock (83 mV at tt) it reads 526 ps and 2.9 % without
  mismatch, and 0.16 to 5.71 % over the 30 samples (15 above 3 %): the first limiter is still linear there, and
  the interval follows the limiters' unequal edges. `sampling_interval` at ss and `clock_duty_error` stand in
  `signoff/pending` with these figures.
- The clock bench's measure started each search for the next edge at the time of the last one, and ngspice found
  that edge again a few ps early in 6 of 30 samples of the third attempt, which then printed no figure. Each
  search now starts 100 ps after the edge.
- A `make crossings` run of 2fc1ef4, stopped, ran the clock bench's 30 samples at every crossing on signoff's
  default cores, over 50 ngspice runs on 8 cores, and the model and tx benches beside them timed out. In it a
  sample at ss, -40 C, 1.71 V put ck_d's first rise after 16 ns at 16.97 ns, so the third period's last ckb_d rise
  came after the run's 20 ns, and the failed let kept the edge-order check of the part before it, so the period
  was counted with the previous period's ckb_d figures (signoff failed the run on the lost measure). In the periods
  it did measure, ck_d was high for 59 % and ckb_d rose 600 ps after ck_d. Fix: the bench runs 21 ns, and each part
  of the order check starts from 0 (new case in tests/test_clock.py, 19 ckb_d edges, which the old deck failed);
  `make crossings` runs every bench once, on one core, without mismatch.

**The slicer's trim step across the corners** (`doc/blocks/slicer.md`)

- The trim step followed the process skew: 1.70, 2.16 and 1.66 mV at tt, ss and ff and 0.68 to 2.84 mV over the
  crossings, against 1.5 mV within 20 % (design review X4). The units' gates sat on a minimum self-biased inverter
  of regular devices (0.904 V at tt, 0.725 V at sf, -40 C, 1.101 V at fs, 125 C), so their current followed the N
  and P skew while the input pair's gm followed rx_s2d's common mode. The carry from code 31 to 32 was 1.38, -1.62
  and 4.60 mV: the fine bits swapped wide and narrow units, whose currents part with the narrow-width effect.
- First attempt: the units' gates on the slicer inputs' own common mode (two res_xhigh_po resistors from inp and
  inn), every unit one lvt device at L=0.6, whole units in binary counts for bits 5 to 1 and one unit on one side
  for bit 0. Step 1.67, 1.66, 1.61, 1.63 and 1.57 mV at tt, ss, ss, -40 C, ff, 125 C, 1.71 V and sf, -40 C; carry
  0.82 mV at tt; at ff the threshold at code 0 still crept 0.08 mV a cycle at the end of its window, since the
  units' gates take charge from the bias node at each clock edge and 0.6 pF held it too loosely.
- Second attempt: 2.2 pF on the bias node (1.7 pF of gate and the 0.5 pF MIM), units at L=0.65 with off
  copies on the other side for equal drain loads: step 1.58, 1.61 and 1.65 mV at tt, ss and ff, carry 1.82, 1.38
  and 1.60 mV, decision time at 10 mV 216, 300.4 and 152 ps (block simulations' slicer and decision decks,
  design-time runs). Longer units failed: an off unit still draws from its drain node while its source node
  recharges, and at L=1.2 that draw cancelled the trim (-0.18 mV a step at tt).
- Third attempt, two lvt W=3 devices on the bias node into both drain nodes to restore the decision time
  (291 ps at ss): the step fell to 1.10 mV at ff, 125 C, 1.71 V and the carry to 0.82 mV at four crossings. Not
  adopted.
- The second attempt went into `make crossings` and its lane stopped at fs, 125 C, 1.89 V: the block simulations'
  slicer deck found the threshold of the coarse-code-31 window still moving by 1.50 mV (against 1.1 mV). The same
  run with the committed slicer stopped there too, by 2.00 mV, so the cause lies in the deck's coarse window at that
  crossing, not in the new trim (next entry). The second attempt is still not landed: its bias node sits 0.2 us
  behind its resistors (90 kohm and 2.2 pF), slower than the calibration's trials, and the offset bench was not run
  on it. `trim_step` and `trim_carry_step` stay in `signoff/pending` with their figures. A bias that follows the
  common mode within a few ns (a buffered common mode, or lower resistors with less capacitance and their kickback
  measured) is what the next attempt needs.
- The carry reads in steps of the search's resolution (0.82, 1.32, 1.38, 1.60 or 1.82 mV), so 1.82 mV at tt is one
  step past the 1.8 mV of the row's window.

- The lane at fs, 125 C, 1.89 V stops in its model stage on the committed circuits (`make crossings` of f7cda17):
  the slicer deck's window at coarse code 31 ends with its threshold still moving by 2.00 mV against the 1.1 mV
  check. The deck has run behind rx_s2d with the coarse windows since ee246c9, and `make crossings` had not run
  since, so this is the first crossings run to see it. The threshold does not drift: read from that run's
  slicer_trim.txt, the search input reaches -263 mV within 15 ns, and its 5 ns means then go round -258 to -265 mV
  to the end of the window, a band about twice as wide as at the fine codes, so the middles of the two halves
  differ by 2 mV. Fix (5332ae6): a coarse window's settling check is set by the coarse step's accuracy, 3 mV
  between halves, which moves the coarse step over its 30 units by under 0.1 mV; the fine windows keep 1.1 mV. The
  committed parameter sets are unchanged by it, since their windows passed the tighter check.

- With the model stage mended, the lane at fs, 125 C, 1.89 V ran its 86.4 ns to the end in `make crossings` of
  5332ae6, but the bench failed it on an error line: Newton's first try at the operating point ran the victim
  transmitter's res_xhigh_po voltage coefficient out of range (2.2e156 for `^`), source stepping failed, and the
  transient operating point finished with every node within -0.06 and 1.95 V. The bench took the abandoned try's
  error as a failure. Fix: the lane's ngspice check skips error lines on stderr only where a failed stepping and
  then a finished transient operating point follow them; an error after it, on stdout, or without it still fails
  (tests in tests/test_lane.py). The lane at that crossing ran again with the fix (`benches/crossings.py --rerun`).

**The model where the chain limits** (`doc/model.md`)

- At ff with high passives the model's eye height was 52 % above the lane's (`make crossings` of d842c53): the
  chain compresses its largest swings and the replay was linear. A DC sweep from the pad cannot stand for it,
  since the CTLE's high-pass branches carry no DC (design review X5, Y7). The block simulations now sweep rx_s2d's
  input over the rails at the corner, and the replay passes the linear waveform at the CTLE output through that
  transfer, then through rx_s2d's own frequency shape (the ratio of the pad-to-slicer and pad-to-CTLE
  transimpedances over the transfer's slope). In design-time runs of the lane on the circuits of 46b7de5 the error
  fell from 53.95 to 18.02 % at ff with high passives and from 11.14 to 8.03 % at tt. The sweep leaves the slicers
  off: their gates draw no DC, the output matched to every written digit with them at ff with high passives, and
  with them every point needed gmin stepping (267 CPU s against 19).

**Front end across temperature and supply** (`doc/blocks/frontend.md`)

- First attempt (set aside). Every self-biased PMOS became pfet_01v8_lvt at L = 0.35 um; rx_tia kept its long NMOS
  (150 fingers of 5/2.25) with 36 lvt PMOS fingers, RF of 350 ohm and a 12 ohm res_generic_po in series with the
  pad; the CTLE's main stage used 12 units of nfet 2/1 with lvt pfet 0.9/0.35, whose trip point stays within 7 mV of
  rx_tia's. The return loss was -10.8 dB or better at the eleven points and the chain's offset within 66 mV, but
  the pad-to-slicer transimpedance at 1 GHz fell from 1287 to 594 ohm at ss. rx_tia's 9.75 pF of long-channel gate
  took its own from 114 to 68 ohm. The model's eye was 88 mV at ss, -40 C and 27 mV at ss with low passives, with
  crosstalk penalties of 46 % and 63 %. With 100 NMOS fingers the return loss at ss was -9.0 dB instead, because
  Re(Zin) rose from 74 to 91 ohm at 250 MHz as the core amplifier slowed. (`signoff sim` runs of match, ctle, chain
  and model, schematic.)
- Second attempt (landed). rx_tia is built from the CTLE main stage's unit (nfet 2/1, lvt pfet 0.9/0.35, 150 units,
  RF 400 ohm), so its trip point is the main stage's by construction and its gate is 2.7 pF, not 6.5 pF. The return
  loss is -13.3 dB or better at all eleven points and the pad-to-slicer transimpedance at 1 GHz is 2.15 kohm at ss.
  rx_tia's input pole moved from 450 MHz to about 1 GHz.
- With 12 main units in the CTLE (a DC gain of 1.06) the lane carried data at tt, ss, ff and ss, -40 C, but the
  chain compressed its largest swings at ff (a DC sweep gave +0.94 and -0.65 V at the slicer input for -450 and
  +450 uA): the model's eye height was 26 % above the lane's against the 20 % row. rx_s2d's transconductor, driven
  by ±0.2 V, is the asymmetric stage; a lower rx_s2d feedback resistor left the asymmetry as it was. Eight main units
  (a DC gain of 0.69) brought it to 15.6 %.
- With eight main units the model chose CTLE code 5 at tt and ss and 4 at ff, while its clock deck measured the
  forwarded clock's path at code 7. At ss the lane then sampled 59 ps from its eye centre, the model's phase error was
  48.7 ps, and one bit of 128 was wrong. The clock front end shares the lane's code, so the lane bench now measures
  the clock path again at the chosen code before training (`benches/model_stage.py`, `clock_at_code`).
- The CTLE's branch enables were widened four times: the bias replica copies their source drop, and with the
  narrow switches the bias sat 25 mV above the load's trip point at fs, 125 C, which the branches at code 7 turned
  into -47 mV at the slicer input. Now -17 mV.
- rx_s2d with two transconductor units and 2.7 kohm had a differential gain of 4.5, which carries more of its own
  mismatch to the slicer. It now has 2.0 kohm (gain 3.6 at tt). One lvt unit with 2.7 kohm gave only 2.3.
- rx_s2d's input switch and replica switch PMOS are lvt, since pfet_01v8 at mid-rail is off at ss, -40 C, 1.71 V.
  `rx_clk_s2d`'s replica and three limiting stages use the short unit; with pfet_01v8 the first stage swung 0.38 V
  at ss, -40 C and the clock reached rx_ck only after 15 ns.

**Narrow first stage** (`doc/blocks/frontend.md`)

- Adding 5 pF of MIM at rx_tia's input, with the CTLE on its output as before, gave 533 MHz and a loss of 10.5 dB
  at 1 GHz at tt, steeper than one pole. The CTLE's 455 fF of coupling MIM, each in series with its return
  resistor, and its eight-unit main stage loaded rx_tia's output: the core's pole with its input held was 592 MHz,
  against 1.94 GHz for rx_tia alone. The CTLE now takes its input through a buffer of four tracking units into a
  shunt-feedback load of short units, and the main stage and every coupling cap hang on the buffer's output.
- rx_tia alone still had its core pole at 1.94 GHz, short of the 2 GHz that the loss row needs. Most of the output
  capacitance was the NMOS drain junction (2.92 GHz with it removed in a probe). Each tracking unit in rx_tia and
  the buffer is now two 1 um fingers that share a drain, which halves that junction.
- With the core's pole near 2.6 GHz and about 6 pF at the input, tt came to 479 MHz and 8.1 dB, but the return
  loss at ss was -9.6 dB. The input resistance rose from 46.6 ohm at tt to 63.4 ohm at ss, where 1/gm of the core
  is most of it, and the input pole fell to 326 MHz, leaving about -32 ohm of reactance at 250 MHz. A series
  resistor alone (12 or 18 ohm) gave only -10.6 dB, since it adds real part but leaves the reactance. The reactance
  at a fixed tt bandwidth scales with the input resistance, so the core grew to 200 units with RF of 390 ohm
  (37.7 ohm at the gate at tt, 51.4 ohm at ss), the input capacitance grew to 7.2 pF of MIM, and a 17 ohm series
  resistor at the pad restores the real part: -12.4 dB at ss and -12.9 dB at fs, 125 C, the worst points.
- The first buffer (four tracking units into eight short units with 1.2 kohm, a main stage of two short units)
  gave 12.3 dB of boost at code 7 at ss and a CTLE DC gain of -9.2 dB there. A main stage of one short unit and a
  buffer load of 12 units with 2.1 kohm give 18.5 dB at ss.
- The model bench stopped at ss on the clock path: at delay code 127 the delay line's edges differed by 3.9 ps
  between the last two edges of the 5 ns window. Code 127 delays an edge by 2.9 ns at ss, so only two edges of the
  window entered after the code step, and the first of them was still settling. The last window is now 7 ns long.
- The narrow stage takes its bandwidth from capacitance, because its input resistance is held near 50 ohm for the
  match. Its input-referred noise current is therefore higher than the wide stage's at high frequency (57 against
  16 pA/rtHz at 1 GHz at tt, from `benches/tia.sp`). Integrated to 1 GHz it is 1.1 uA rms against 450 uA of signal.
  This is a cost of the architecture's narrow stage, not a failure of a row.
- The lane at ff did not finish within its 30 minutes. With the CTLE at code 3, which the model now chooses there,
  source stepping failed and the transient operating point ran a neighbour transmitter's res_xhigh_po voltage
  coefficient off to 1e154 (design-time `.op` runs of the same deck). With the previous front end the same deck
  also ran off at code 3 and finished at code 4, so the code, not the new front end, reached it. Mid-rail
  nodesets on every pad and front-end output let ff finish but broke the operating point at tt. The lane deck now
  puts a 1 Gohm shunt at every node (`rshunt`, 1 nA a volt), with which source stepping finishes at ff in 25 s
  and tt converges directly as before.
- `make crossings` of commit c52b0ea stopped the lane at two crossings in the block simulations' clock deck. At
  sf, 125 C, 1.89 V its operating point put the clock transmitter's pad at -4.0 V and the driver's output at
  17.6 V with 0.38 A from the supply, so the forwarded clock never toggled, despite the mid-rail nodesets; at ff,
  -40 C with high passives the operating point failed outright in the same res_xhigh_po. The clock deck now has
  the lane deck's 1 Gohm shunt, with which both points find the real operating point (design-time `.op` runs of
  the two stopped decks).
- The block simulations' clock deck walks back from each ck_d edge to the ck1g edge that launched it, taking each
  stage as shorter than a clock period. Through the narrow front end the first stage (ck1g to rx_clk_s2d's first
  limiter) takes 1.06 ns at ss, so the walk took the next ck1g edge and put ck1g to ck_tree at 1069 ps instead of
  2069 ps. The model's phases are taken modulo a UI, so the lane was not hurt, but the delay was wrong. The first
  stage may now take from 0.3 ns to 0.3 ns plus a period.
- With parameter sets of the narrow front end the logic bench's `training_converges` failed at ss: every wire
  trained near code 49, inside the model's eye one UI before the widest run of codes that the bench checked
  against (95 to 118 at ss, where a UI is 59 codes). The check now asks whether the trained code samples inside
  the model's eye in any UI, as the bench's own note on skew already said it should, and the bus words still
  have to arrive in order.
- Two other CTLE sizings were tried at ss, -40 C, where the lane's threshold margin is smallest (81 mV). Twice the
  main units and twice the load's feedback resistor gave a lane eye of 751 mV and a margin of 176 mV there, and the
  same with half the coupling caps 577 mV and 184 mV, but they raise the chain's gain by about 11 dB everywhere: the
  second put the slicer input at +1.39 and -0.81 V for -450 and +450 uA at ff, where the model would no longer
  follow the compressed chain, and its code-0 boost was 0.96 dB at ss against the 1 dB row. Both were set aside.

**Drawn front end** (`doc/blocks/frontend.md`, `layout/rx_frontend.tcl`)

- At l = 0.5 um the kit's generator draws `rx_tia`'s feedback resistor with a 0.34 um body, under Magic's 0.35 um
  minimum (P+ poly.1a), while the KLayout deck passed it. At 0.51 um both pass, so the schematic now says 0.51 um
  (about 2 ohm more), since LVS holds the length to 1 %.
- With the four 30 um input MIMs the extraction gave 444 MHz and 9.24 dB at 1 GHz at tt, outside the loss row
  (5 to 9 dB), against 479 MHz and 8.2 dB on the schematic with wire estimates. The extraction adds about 0.3 pF
  at the gate, most of it the 49 fF between the NMOS gate bars and the drain bars that the core's gain multiplies,
  and 155 fF at tia_out against the 18 fF estimated. The plates are now 28 um: 491 MHz and 8.42 dB at tt on the
  extraction. 27 um gave 517 MHz, too near the row's 520 MHz.
- The first drawing of `rx_tia` put 170 fF on its output. Drain vias drawn by the script, whose wider enclosures
  run along the strip and along the bar rather than over the gates, and the generator's shortened drain met1
  (`viasrc`) took it to 135 fF in `rx_tia` alone.
- The MIM via stacks sat too near their plates (capm.2b in KLayout, capm.11 in Magic). The landing pads now keep
  1.2 um from the bottom plate and 1.34 um from the capacitor, and no via2 sits under a top plate (capm.8).
- `rx_ctle`'s rails on met1 and met2 had no vias between them, so the ring ties on met1 reached nothing and LVS
  found untied wells while DRC passed. Both rails now carry a row of via1.
- The kit's MIM stops at 30 um, so the 55 um bias cap is eight equal units whose top plates join on a met4 bar.
- Two vertical met2 wires of `rx_ctle` overlapped and shorted `bias` to `gate_p0` and `gate_p1` in LVS. The script
  now checks each vertical wire against those of other nets and stops with an error on an overlap; thirteen wires
  and resistors stand moved right of their first place by offsets written in the script.
- Smaller DRC misses on the way: the far-side gate pads of the 0.15 um devices were under the met1 minimum area
  (every device now has a gate bar on both sides), a poly bar left a 0.025 um gap (poly.2), a strap sat too near
  the gate vias on met2 (m2.2), and two vias on a one-finger device crowded met1.
- On the extracted front end the lane's operating point at ff was lost: source stepping failed, and the transient
  operating point that ngspice then starts had not finished after 45 minutes, so a clean-clone CI run timed the
  lane out at 50 minutes. The lane had disabled gmin stepping, which had once failed at ff before the 1 Gohm node
  shunt. With it allowed again, dynamic gmin stepping found the operating point in about 17 s at ff and 19 s at
  ss, -40 C, and tt and ss converge without stepping as before; the ff lane then ran in 10 CPU minutes.
- Magic extracts every finger as a device (807 in `rx_frontend`). With the schematic's units written out one by
  one, the slicer deck of the block simulations took 385 CPU s against 88 s, which would have pushed CI far past
  its limit on two cores. The benches now simulate the extraction with parallel fingers merged
  (`layout/merge_fingers.py`), which gave Magic's netlist's match figures to five digits.

**Receive logic in the flow** (`doc/blocks/logic.md`, `flow/`)

- The receive top of c1a100d (31,493 cells in `make cells`) missed setup at the slow corner by 2.47 ns on 17-cell
  paths and did not finish detailed routing in a trial outside the project. The error count now takes a registered
  mismatch word and a registered bit count, the rotated word is registered before the framing and marker
  compares, and the offset search is one engine stepped over the wires: 26,710 cells.
- The first route of the pipelined top (32da69a, in a design-time run of `flow/run.sh` with 40 % utilisation)
  still missed setup by 0.08 ns after repair, on the engine's decisions: a 16-way select of the wire's ones counts,
  the imbalance and the compare with the best distance in one word. The training now registers the selected counts
  in a read word after each window; the next run (6c2f09f) closed with +0.31 ns.
- Detailed routing of that first run began with 17,219 violations, mostly shorts on met1, and took 65 CPU minutes
  to reach none, 116 with the antenna repair after it. Global routing now offers less of met1 and met2
  (`flow/fastroute.tcl`), which moved about a third of the wire to met3 and met4: 11,353 violations in the first
  pass and 40 CPU minutes to none. The repair of antennas after detailed routing then routed twice more (61
  violations, then 1), another 43 CPU minutes.

- The receive top around sixteen hardened wire slices (RTL of a8a537b) did not route in design-time trials, kept
  outside the landed flow. The slice alone passed its flow (100 by 400 um, met1 to met4, 2,071 cells, 51.6 %,
  setup +0.058 ns at slow, hold +0.016 ns at fast, no route violation). The top failed global routing: with a
  15 um halo above the row, the maze router stopped on a net in the first row above the slices (GRT-0183); with
  larger dies it ended in congestion (GRT-0116) in the band above the row, where about 630 routes cross between the
  slices' 2,288 word-side pins and the shared engine and registers; routability-driven placement diverged
  (GPL-0305), since it counts the slices' obstructions as full. Cause: each slice had 95 routes of its own to the
  shared logic, 48 of them the register block's copies of the wire's codes (load values down, trained codes up).
- A second set of trials, on RTL not landed, moved each wire's code registers into the slice on the APB side
  with a registered read word (43 routes of its own a slice; the logic bench passed at tt, ss and ff with 0
  failures). The slice then needed 120 um of width for its 138 word-side pins (at 100 um global routing overflowed
  by one route in four cells along its top edge) and passed at setup +0.267 ns, hold +0.046 ns once its resets'
  removal budget started a flip-flop's clock to output after the clock. The top's first global route had no
  overflow, but its reroute after the repair that follows stopped on one to three cells of overflow (GRT-0116);
  with that repair skipped, detailed routing reached no violation in 20 to 28 CPU minutes. It then left 200 to 230
  antenna violations, 126 of them the analog side's inputs (ports with no diffusion routed 30 um to slice pins of
  0.06 um^2 of gate, whose diodes could only go above the row); with the channel below the row cut to 4 rows, 85
  to 88 remained, and each repair pass after detailed routing rerouted from about 18,000 violations and left 60 or
  more new ones: one trial spent 3 CPU hours in detailed routing without converging. Repeaters every 200 um on the
  long nets (3,577 of them) made global routing overflow for 50 minutes. Two paths missed setup there, both now
  mended in that RTL: the read words' select across the row from `paddr` (-1.05 ns) and the latest marker arrival
  as a chain of sixteen compares (-0.36 ns). What is left: the antenna repair of the top's long nets within the
  first detailed route, and a skew of up to 0.51 ns between a slice's ck250 and ck125 pins at slow against the
  slice's budget of 0.40 ns.
- A third set of design-time trials, on the landed RTL with the held pair, closed the slice and not the top. The
  slice's first runs missed hold on the byte pair into the word register (-0.28 ns with a 0.6 ns skew budget,
  -0.12 ns with 0.45 ns): hold buffers slow enough to cover the skew at fast took the path's setup room at slow,
  since `pair` changes on the very edge that `word_now` samples. The pair now crosses through `pair_held`, loaded
  mid-word. Its phase sampler on ck250 falling missed setup by 0.77 ns (a half byte period less a reset flop's
  0.86 ns clock to output, its setup and the budget), so the toggle now runs on ck125 falling into ck250 rising
  flops without reset. Its met5 wires came from the top's global-routing file, which the slice's config named
  after the include had moved MAKEFILE_LIST; its own met1-to-met4 file fixed it. The slice then passed at setup
  +0.273 ns, hold +0.098 ns, no route or antenna violation, in 5.1 CPU minutes (landed as the flow's first run).
- The top around those slices failed in three trials (2,700 um wide, the slices at 160 um pitch, 10 um halos). With
  the broadcasts entering each slice's left edge, global routing overflowed in the 20 um channels; with every
  word-side pin on the slices' top edge it overflowed in the band above the row, at 500 and at 950 um of die
  height: about 700 per-wire routes (ones counts, flags, read fields, load values) converge on the shared logic in
  the middle of the 2.6 mm row, where the flat top's square die kept them short. Timing after the clock tree
  missed by 1.98 to 3.60 ns at slow on the training's sums and ANDs over all sixteen slices within one word
  (`arrived` and `locked` into the training's timer), by 1.94 ns on the sequencer's command into the training and
  by 1.33 ns on the APB read from `paddr` to `prdata` across the row. A slice output also drove up to a millimetre
  of wire, since its timing view carries no transition limit (6.2 ns from the slice's ck125 pin); the top's
  constraints need `set_max_transition`. What the hardened top needs, in RTL: the sums, ANDs and read fields
  gathered along the row in registered stages (a chain or a tree with one register a stage) instead of one
  word, with the training's word counts moved to match; that was not built, and the receive top stays flat.

**Transmitter** (`doc/blocks/tx.md`)

- The first divider was clocked by the buffered `ck1gb`, so the 1 Gb/s data changed inside the next `ck1g` high
  half and the output glitched. The divider is now clocked from the input buffer, with four delay inverters ahead of
  the `ck1g` and `ck1gb` final stages.
- A 7/3 um final inverter gave only 0.36 mA, because the PMOS is about 500 ohm in triode. It is now 24/5.5 um,
  about 150 ohm each way, with a shorter RS.
- The clock pad duty cycle was 53 % from skew between `ck1g` and `ck1gb`. Cross-coupled pairs at three points of
  the 1 GHz chain fixed it.
- RS as a short `res_xhigh_po_1p41` drove the kit's voltage coefficient negative at ss, and the operating point
  landed on a false solution with the pad at -1.65 V. RS is now `res_xhigh_po_5p73`, 5 um long.
- `m=` on a subcircuit instance was not honoured for kit MOSFETs, so the back-termination uses two instances and
  the benches model the other serializers' select loads as capacitors or device-level `m`.
- The back-termination of 50 ohm and 5 pF gave a crosstalk penalty of 31 % at tt and 52 % at ss in the link model
  (block simulations of each corner), against the specification's 30 %. The line is about 70 ohm at 1 GHz and
  higher below, and most of the neighbours' near-end crosstalk lies below the 640 MHz corner of that termination,
  where the transmitter end was nearly open. A lower resistance also steals more of the driver's own current. A
  sweep of the termination in the model gave the least penalty near 100 ohm and 10 pF, which is now in the
  driver (one resistor, eight MIM capacitors). The penalty is now 11.3 % at tt, 15.0 % at ss and 8.7 % at ff, and
  the toggling eye at ss grew from 214 to 794 mV. The driver deck of the block simulations now runs 200 ns, because
  the open pad charges the 10 pF through RS with a time constant near 21 ns.

**Front end** (`doc/blocks/frontend.md`)

- A long PMOS in `rx_tia` passed about 15 nA/um at mid-rail, because the kit's `pfet_01v8` threshold is near 1 V at
  long L. The stage now has a long NMOS and a minimum-length PMOS.
- With a 0.18 um PMOS, RF reached 1.1 kohm at ss and `tia_out` swung ±0.47 V, beyond the headroom budget. The
  0.15 um PMOS gives A0 near 8 and RF of 530 ohm.
- A main CTLE transconductor copied from `rx_tia`'s long NMOS showed a gain rising 2 dB per octave above 1 GHz from
  the long device's drain charge. The CTLE is now built from one short unit inverter, whose trip point tracks
  `rx_tia`'s within 7 mV.
- Coupling caps returned to the bias node added 1 to 2 dB of boost at code 0. Code 0 now turns the branches off,
  and the bias node has 6.1 pF of MIM.
- A disabled branch left a source floating, and one transient stopped at 98 ns. Keepers now hold those sources at
  a rail.
- The code switches the strength of the high-pass branches, not their corner, because a switch at mid-rail is
  about 10 kohm per um in this kit and cannot make the 100 to 300 ohm steps a switched corner needs.

**Slicer and single-to-differential stages** (`doc/blocks/slicer.md`)

- A cross-coupled NAND latch took 390 to 440 ps at ss. It was replaced by a set/reset-driven latch with keepers.
- A capacitive trim was 17 mV per fF, so one minimum unit was several steps. The trim steers binary-weighted
  current units instead.
- Trim units switched in the drain, and long units, moved the threshold the wrong way. The switch is now in the
  source and L is 0.35 um.
- The trim bias moved 0.3 V in each evaluation. It now carries 0.5 pF of MIM.
- A plain binary array of 64 units per side slowed the decision to 376 ps at ss. The fine bits swap a wide and a
  narrow unit instead (272 ps).
- The latch outputs loaded directly gave 2.1 mV of hysteresis. A buffer per pull-up brought it to 0.06 mV.
- An `rx_s2d` built from inverters unlike the CTLE's gave a 36 mV output offset that calibration cannot see. Every
  inverter of `rx_s2d` now uses the CTLE's unit.

**Demux and receive divider** (`doc/blocks/demux.md`)

- `rx_div` on ck rising gave `ck250` a 52.6 % duty cycle from the skew of its internal clock phases. It now runs on
  ck falling.

**Channel** (`doc/blocks/channel.md`)

- The first conductor law gave far-end crosstalk near -37 dB with coupling taken from a lossless estimate, because
  the internal inductance dilutes the inductive coupling. kL and kC are now tuned on the full lossy solution.
- Pinning the ladder's DC resistance left a 0.15 dB error in far-end crosstalk. R0 is now free in the fit, at the
  cost of 0.58 dB of DC loss instead of 0.43 dB.

## Netlists written by script

The first drafts of `rx_ctle`, `rx_demux`, `rx_div` and `rx_delay`, whose cells repeat one flop or unit many times,
were typed out by short scripts that are not kept. The netlists in `circuits/` are the source from then on and are
edited by hand.

## Open findings

- Magic's extraction puts a capacitor between the plates of each MIM beside the MIM device itself: 69 fF for a lone
  28 um MIM in a design-time extraction, 0.088 fF/um², about the met3-to-met4 plate figure, and about 276 fF at
  `rx_tia`'s gate. The kit's MIM model already holds the capacitance between the plates, so the extracted first
  stage is about 3 % narrower than the silicon would be. Its rows are judged on the extraction as it is.
- The CTLE output sits within 5 mV of `rx_s2d`'s replica trip point at every corner and crossing, which is -17 to
  +2.4 mV at the slicer input in mission mode. Offset calibration no longer uses the replica: `rx_s2d` reads a
  heavy low-pass of the CTLE output in calibration, so the trims null the whole chain's offset together with the
  mean of what the far transmitter sends (README, "Logic"). The far transmitter's swing against the receive pad's
  trip point (up to 180 mV at the slicer at ff with high passives) moves the eye's centre, which that mean follows
  only for balanced data; the lane's threshold margin holds the rest.
- The model picks the CTLE code with the largest eye at each corner; in the clean-clone CI of 0b6b92a it chose
  code 4 at tt and at ss.
- The slicer trim step where the coarse and fine bits meet (code 31 to 32) goes back by 0.86 mV at ss and leaves a
  5.3 mV gap at ff. The trim search must tolerate this.
- A trial of the receive top whose global routing took 0.8 of met1's capacity and 0.4 of met2's away, to move
  routes off the crowded met1, failed global routing with congestion (GRT-0116): the cells' pins need met1 for
  access. The landed adjustments, 0.6 on met1 and 0.3 on met2, stay (`flow/fastroute.tcl`, `doc/blocks/logic.md`).
