# Single-to-differential stages and slicer

## Design

### rx_s2d

rx_s2d follows the inverter-based S2D of the 112 Gb/s linear TIA paper (Section IV), adapted to a voltage input. A transconductor of two inverter units (xgmn, xgmp) turns the CTLE output into a current into the input node of a shunt-feedback inverter (xtisn, xtisp with xrfb). The two outputs are the input and the output of that shunt-feedback stage. outn is its input node and outp its output, so outp - outn equals the transconductor current times xrfb (2.0 kohm), a differential gain of 3.6 at tt. The stage is DC coupled, and every inverter in it is built from the CTLE's short unit (NMOS 2/0.15, pfet_01v8_lvt 3/0.35), so its trip points match the DC level of the CTLE output. Both transmission gates use lvt PMOS, since pfet_01v8 at mid-rail is off at ss, -40 C, 1.71 V.

In calibration (cal high) a transmission gate in series with the input opens and a second one ties the transconductor gate to ref, the output of a replica of two units with input and output shorted. With no input current outp equals outn, so the calibration sees the offset of the transconductor against the replica plus the slicer's own offset, and the slicer trim cancels both (design review R11). The offset of the replica against the CTLE output is not trimmed.

| Port | Direction | Notes |
|---|---|---|
| in | input | CTLE output, DC coupled, about 0.9 V |
| cal | input | full swing, high in calibration |
| outp | output | in phase with in, to inp of both slicers |
| outn | output | to inn of both slicers |
| vdd, vss | supply | |

### rx_slicer

An NMOS-input StrongARM (evaluate on ck high, precharge on ck low) with lvt input pair and lvt cross-coupled NMOS, followed by an SR latch. The latch is not a cross-coupled NAND pair. outl and outr each drive one inverter (setl, setr) and nothing else. setl pulls qb down and, through a second inverter (pulll), pulls q up, and setr does the same for the other side. Weak cross-coupled inverters hold q and qb while both sides are precharged, so q holds each decision for a full clock period. q is high when inp is above inn.

The trim is a current trim. Binary-weighted lvt units (W 0.42 um, L 0.35 um) with their gates on an internal bias at an inverter trip point (0.90 V at tt) draw current from left or right, switched in their sources so that the load on left and right never changes with the code. Bits 5 to 3 steer 8, 4 and 2 whole units to the left (bit high) or the right (bit low). Bits 2 to 0 swap a wide and a narrow unit between the sides (widths 1.29, 0.8 and 0.595 um against 0.42 um). A fixed pair on the right (0.595 against 0.42 um) puts zero correction at code 32. The bias node carries 0.5 pF of MIM and 130 fF of MOS gate.

Raising the code by one lowers the threshold (the value of inp - inn at which q is high half the time) by about 1.58 mV at tt, so a code above 32 favours q = 1.

| Port | Direction | Notes |
|---|---|---|
| inp, inn | input | from rx_s2d outp and outn |
| ck | input | full swing, evaluates on ck high |
| trim5 .. trim0 | input | full swing, offset binary, 32 is zero correction |
| q, qb | output | q = 1 for inp > inn, held until the next decision |
| vdd, vss | supply | |

### rx_clk_s2d

The forwarded clock is AC coupled through 200 fF of MIM (xcouple) and self-biased through 12.5 kohm of res_high_po (xbiasres) to ref (50 kohm in the design-time runs below; the lane lowered it so the clock settles within 10 ns of starting), the trip point of a replica of the first inverter. Three limiting inverters follow (NMOS 2, 2 and 4 um at 0.15 um with pfet_01v8_lvt of 3, 3 and 6 um at 0.35 um, the front end's short unit, as is the replica). With pfet_01v8 the first stage swung 0.38 V at ss, -40 C, 1.71 V. The signal then splits into two paths: three inverters to ck, and an always-on pass gate plus two inverters to ckb. Weak cross-coupled inverters between the second stages of the two paths align the crossings. The last stages (8/24 um) drive 30 fF each.

| Port | Direction | Notes |
|---|---|---|
| in | input | front end output of the clock wire, 1 GHz near-sine at 0.9 V |
| ck, ckb | output | full swing, complementary |
| vdd, vss | supply | |

## Measured figures

Schematic with wire estimates, from design-time scripts that are not kept (not signoff benches). All runs are noiseless, without mismatch. The rx_s2d and rx_clk_s2d tables are of the first design (pfet_01v8 units, one transconductor unit and 2.7 kohm) and were not rerun after the change to the lvt unit; the lane and offset benches run the present one.

### rx_s2d (s2d_ac.py, s2d_tran.py)

Source: a stand-in for the CTLE output, eight rx_ctle units at their trip point behind 300 ohm and 10 fF. Load: two rx_slicer instances at code 32 (one with ck high, one with ck low for the AC run; clocked at 1 GHz on opposite phases in the transient) and the wire estimates.

| Figure | tt | ss | ff |
|---|---|---|---|
| Differential gain at low frequency | 10.6 dB | 10.3 dB | 11.7 dB |
| Differential gain at 1 GHz | 9.8 dB | 9.3 dB | 11.5 dB |
| -3 dB bandwidth, differential | 2.30 GHz | 2.00 GHz | 3.91 GHz |
| Output common mode | 0.902 V | 0.916 V | 0.924 V |
| outp - outn at zero input, mission and calibration | 0.00 mV | 0.00 mV | 0.00 mV |
| Input capacitance at 1 GHz | 40 fF | 40 fF | 42 fF |
| Supply current | 0.59 mA | 0.56 mA | 0.87 mA |

In calibration the output did not move when the input was offset by ±0.2 V (gain from in below -125 dB). The systematic offset is zero because every inverter shares the unit's trip point. It will not be zero with mismatch.

PRBS7 at 2 Gb/s (60 bits, 80 ps edges, 300 ohm source) into rx_s2d and two slicers clocked on ck and ckb:

| Input amplitude | tt | ss | ff |
|---|---|---|---|
| ±0.1 V: errors, least outp - outn at the sampling edge | 0 of 56, 256 mV | 0 of 56, 199 mV | 0 of 56, 340 mV |
| ±0.3 V: errors, least outp - outn at the sampling edge | 0 of 56, 815 mV | 0 of 56, 718 mV | 0 of 56, 905 mV |

### rx_slicer (dec.py, full_trim.py, final_slicer.py, hyst.py)

Inputs from ideal sources through 300 ohm each, ck through two kit inverters (about 60 ps edges), 10 fF on q and qb, common mode 0.89 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Decision, ck rising (50 %) to the later of q and qb (50 %), ±10 mV alternating, code 32 | 213 ps | 281 ps | 162 ps |
| Supply current at 1 GHz with 10 fF loads | 222 uA | 226 uA | 232 uA |
| Threshold at code 32 | -1.37 mV | -0.27 mV | -3.71 mV |
| Mean trim step, codes 0 to 63 | 1.577 mV | 1.80 mV | 1.75 mV |

Trim at tt, all 64 codes by bisection of a DC input (12 steps, 0.04 mV resolution, decision read 430 ps after the second ck edge): mean step 1.577 mV (5 % above 1.5 mV), least step 1.48 mV, largest 1.72 mV, integral nonlinearity 0.11 mV against a straight line, range +49.0 mV (code 0) to -50.4 mV (code 63).

At ss and ff only codes 0, 16, 31, 32, 48 and 63 were measured. The bit-5 transition (31 to 32) is where the coarse and fine groups meet, and it is not held across corners: -0.86 mV at ss (not monotonic, about half a step) and 5.3 mV at ff (a gap of about 3.5 steps).

The threshold after a 0 and after a 1 differ by 0.06 mV at tt (the previous decision was set by a ±50 mV input one cycle earlier).

The static current of the trim bias is 26 uA per slicer.

Input-pair mismatch, estimated from the kit's coefficient and not simulated: 5.8 mV per lvt device of 6 x 0.15 um, so about 8 mV sigma for the pair.

### rx_clk_s2d (clk.py)

Input: a 1 GHz sine at 0.9 V through 300 ohm and 10 fF. Load: 30 fF on each output. Duty cycle at 50 % of the supply, averaged over 8 periods after 4 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty cycle of ck and ckb, ±0.08 V input | 49.5 % and 49.5 % | 49.3 % and 49.8 % | 49.8 % and 49.3 % |
| Duty cycle of ck and ckb, ±0.3 V input | 49.6 % and 49.5 % | 49.7 % and 49.3 % | 49.6 % and 49.5 % |
| ckb falling minus ck rising | -3.3 ps | -2.5 ps | -4.3 ps |
| ckb rising minus ck falling | 5.9 ps | 7.2 ps | 4.9 ps |
| Supply current | 0.82 mA | 0.81 mA | 0.91 mA |

## Offset bench

CI's `offset` bench, benches/offset.sp, runs rx_s2d in calibration and both slicers, even on ck and odd on ckb,
at tt with mismatch: 30 fixed-seed samples, one sample a run. `make offset` runs it.

### Circuit

rx_s2d has cal high, so its input switch is open and its transconductor's gate sits on the replica. Its outputs
drive the two slicers through a voltage-controlled source in series with each input, so the slicers still load
rx_s2d and kick back into it, and a search voltage can be added to the difference. The clocks come through the
sizes of rx_delay's output stage. Each q carries the demux data input.

### Run

1. Raw offset: trim 32 on both slicers, and a search integrator on each slicer's input that moves the input
   against each decision, 4 mV a decision for 40 ns (160 mV in all) and then 0.5 mV. The chain remembers its last decision, so
   the decisions then go round a band of a few mV rather than dithering by one step. The offset is the middle of
   the band that the search spans from 48 to 88 ns.
2. The logic's search, with the search voltage at zero: six successive-approximation trials from bit 5 down, each
   a transient of 16 ns to settle and 64 decisions; a trial bit stays while the ones are under 32. Then the result
   and the codes either side (clamped at 0 and 63), each over 64 decisions; the one whose ones are nearest 32
   wins, the result on a tie. A slicer left at 0 or 63 more than 16 from 32 is flagged, as the logic flags it.
   Ones are the mean of q over the 64 ns, since q holds each decision for a whole period.
3. Offset after trim: the trained codes, and the same search as in 1.

| Figure | What it is |
|---|---|
| raw_mv, raw_odd_mv | the input difference at the slicer at which decisions balance, trim 32, even and odd slicer |
| trim_even_code, trim_odd_code | the codes that the search trained |
| trimmed_even_mv, trimmed_odd_mv | the same difference at the trained codes |
| trimmed_mv | the larger magnitude of the two (row `slicer_offset_trimmed`, 12 mV or less in every sample) |
| flagged_slicers | slicers the search left unbalanced at an end code (row `offset_flagged_slicers`, 0) |
| band_mv | the widest band that a search went round, less one step: the chain's memory of its last decision |

A search whose decisions never changed in its last 40 ns has not reached the threshold. The deck then prints no
offset, and the rows fail. `raw_mv` is the even slicer's, so that its sigma over the samples is that of one slicer
(row `slicer_offset_raw_sigma`, printed).

### Figures

Schematic, at tt: the 30 mismatch samples of a `signoff sim` run of commit 92ff2e9 (the lvt front end), one
`signoff sim --samples 0` run of the same commit without mismatch, and, for comparison, the 30 samples of the
clean-clone CI run of e50b75c with the first rx_s2d (pfet_01v8 units, one transconductor unit, 2.7 kohm).

| Figure | Without mismatch | 30 samples | 30 samples, first rx_s2d |
|---|---|---|---|
| raw_mv (even slicer) | -30.0 mV | mean -26.3 mV, sigma 36.9 mV, -112.8 to +54.0 mV | mean -35.9 mV, sigma 25.9 mV |
| raw_odd_mv | -30.0 mV | sigma 34.4 mV, -103.8 to +57.4 mV | sigma 24.4 mV |
| trained codes | 13 and 13 | 0 to 63 | 0 to 34 |
| trimmed_mv | 1.6 mV | 1.3 to 68.8 mV; 22 of 30 samples at 12 mV or less | 0.92 to 81.9 mV; 23 of 30 |
| flagged_slicers | 0 | 18 slicers in 11 samples | 19 slicers in 13 samples |
| band_mv | 5.6 mV | 4.1 to 5.6 mV | 3.5 to 5.1 mV |

The row `slicer_offset_trimmed` is missed. Two things spend the trim's range of about +-47 mV: a systematic -30 mV
in calibration with no mismatch (see the design notes), and a raw sigma of 37 mV, in which the two slicers of one
sample move together, so most of it comes from rx_s2d, whose mismatch reaches both slicers through its gain of
about 3.6. The lvt rx_s2d has the larger sigma: its PMOS is 3/0.35 (1.05 um^2 a unit) where the first was 10/0.15
(1.5 um^2), and its gain is a little higher. Every sample beyond about -50 or +45 mV ends at an end code,
flagged. A trim at rx_s2d with a range of about ±120 mV at the slicer is the mend; it is not built.

The link model does not hold the -30 mV: the lane's trims, trained by the RTL on the model, are 31 and 31 at tt,
while this bench trains code 13 on transistors without mismatch.

The deck's searches are tested by tests/test_offset.py around stand-in slicers with known thresholds, trim step
and hysteresis (tests/cases/offset/standins.sp): the codes, raw and trimmed offsets of both slicers in both orders,
a 4 mV band around the same middle, an out-of-range slicer flagged at code 63, and an offset beyond the search that
prints no offset.

## Notes for integration

- rx_s2d's outputs sit near 0.90 V (tt) and swing mostly on outp. outn moves about a sixth as much, in the opposite direction.
- The replica in rx_s2d is built from the rx_ctle unit. If the CTLE's output stage changes its unit, rx_s2d's transconductor and replica must change with it, or the difference of trip points becomes an untrimmed offset. An earlier rx_s2d built from 3/9 um inverters against a 10/30 um source gave 36 mV at the output (about 10 mV at the input).
- The slicer's q is valid 281 ps after ck rising at ss, so it can be captured on the slicer's own ck falling edge (the demux's even capture) with about 200 ps to spare.
- The trim search must allow for the non-monotonic bit-5 step at ss and the 5 mV gap at ff. The trimmed residual at ff can reach about half that gap.
- rx_s2d draws 40 fF from the CTLE at 1 GHz, more than the 30 fF stand-in used for the front-end figures.

## Design failures met

- A cross-coupled NAND latch driven by outl with outl on the top device of the stack loaded outl differently in each state. The slicer stayed at 0 for ±10 mV. With outl on the bottom device it worked, but q and qb took 390 to 440 ps at ss. The latch was replaced by the set/reset-driven latch with keepers (about 250 ps at ss before the trim was added).
- A capacitive trim on the internal nodes was too sensitive: 17 mV per fF on left, so one minimum MOS unit (about 0.4 fF) was several steps. A current trim replaced it.
- Trim units with the switch in the drain path and units with long L (2 to 4 um) moved the threshold the wrong way. The precharged node between switch and unit, and the channel charge of long units, outweighed their current. The switch was moved into the source and L kept at 0.35 um.
- The trim bias, a weak self-biased inverter, moved by 0.3 V in each evaluation through the units' gate charge. It now carries 0.5 pF of MIM and 130 fF of MOS gate.
- 64 minimum units per side (a plain binary array) loaded left and right so much that the decision at ss took 346 to 376 ps. The fine bits now swap a wide and a narrow unit, which brought it to 272 ps.
- The first trim sweeps read q only 150 ps after the second evaluation started, so they read the first decision, which starts from the symmetric operating point. The read was moved to 430 ps.
- q loaded outl directly through the pull-up gate, which gave 2.1 mV of hysteresis (the threshold after a 0 against after a 1). The 1 um precharge of outl left 7 mV of the last decision at the next edge. A buffer inverter for each pull-up and 2 um precharge devices brought it to 0.06 mV.
- In rx_s2d, a wider transconductor lowered the bandwidth (input RC with the switch and the 300 ohm source), so the transconductor is one unit and xrfb sets the gain.

## What was not run

- The offset bench runs at tt only, as the specification's mismatch run does.
- Trim at ss and ff was checked at six codes only.
- rx_s2d was driven by a stand-in for the CTLE output (eight units behind 300 ohm), not by rx_frontend.
- The slicer's q load is 10 fF in every run. The demux's own figures assume 5 fF.
