# Single-to-differential stages and slicer

## Design

### rx_s2d

rx_s2d follows the inverter-based S2D of the 112 Gb/s linear TIA paper (Section IV), adapted to a voltage input. A transconductor of two inverter units (xgmn, xgmp) turns the CTLE output into a current into the input node of a shunt-feedback inverter (xtisn, xtisp with xrfb). The two outputs are the input and the output of that shunt-feedback stage. outn is its input node and outp its output, so outp - outn equals the transconductor current times xrfb (2.0 kohm), a differential gain of 3.6 at tt. The stage is DC coupled, and every inverter in it is built from the CTLE's short unit (NMOS 2/0.15, pfet_01v8_lvt 3/0.35), so its trip points match the DC level of the CTLE output. Both transmission gates use lvt PMOS, since pfet_01v8 at mid-rail is off at ss, -40 C, 1.71 V.

In calibration (cal high) the transmission gate in series with the input opens and a second one ties the
transconductor's gate to `average`, a low-pass of the CTLE output: about 500 kohm of res_xhigh_po and 1 pF of MIM,
0.5 us and a corner near 320 kHz, 50 times below PRBS7's 15.7 MHz line. The low-pass tracks the CTLE output in both
modes, so it is settled when calibration starts; only the gate's 40 fF shares its charge. Its level is the mean of
the CTLE output: the eye's centre while the far transmitter sends PRBS7, or the quiescent level with no pad current.
The trims therefore null the whole chain's offset on the path that carries data, together with the far
transmitter's shift, as the DC offset loop of the reference paper does (Section IV). The replica of the first
design, whose trip point differed from the CTLE output by its own mismatch, is gone (design review Y3).

rx_s2d also carries a coarse trim that both slicers share (design review Y4). Its 5-bit code is sign and magnitude:
codes 16 to 31 source 0 to 15 units into outn and codes 15 to 0 sink 0 to 15 units from it, so codes 15 and 16
both add nothing and the trim draws current only as far as it corrects. A current into outn leaves through xrfb
and moves outn - outp by about 1.4 kohm times the current; a current into outp would move only the common mode.
The units are narrow long devices (NMOS 0.42/1, lvt PMOS 0.42/0.5) mirrored from 13 uA, a supply drop over
res_xhigh_po into a diode, so that the step follows the poly of xrfb. Each unit is switched in its source by its
bit and by the sign, and the diodes carry always-on copies of those switches. A higher code raises the slicer
input (the slicers take outn on inp), so it lowers the threshold, as a higher fine code does.

| Coarse trim, operating point, no mismatch | tt | ss | ff | ss, -40 C | ff, 1.71 V, 125 C | sf, -40 C | fs, 125 C |
|---|---|---|---|---|---|---|---|
| Step a unit at the slicer, sinking (codes 0 to 15) | 18.2 mV | 16.3 mV | 20.3 mV | 16.0 mV | 17.1 mV | 17.5 mV | 18.8 mV |
| Step a unit at the slicer, sourcing (codes 16 to 31) | 17.1 mV | 15.1 mV | 19.3 mV | 14.7 mV | 16.2 mV | 15.0 mV | 18.3 mV |
| Range, code 0 to code 31 | -272 to +258 mV | -245 to +226 mV | -301 to +293 mV | -241 to +220 mV | -255 to +245 mV | -263 to +225 mV | -283 to +273 mV |
| outn - outp at codes 15 and 16 | 0.9 mV | -0.1 mV | 3.4 mV | -0.8 mV | 1.1 mV | -0.1 mV | -1.8 mV |

These come from an operating-point deck of rx_frontend (no pad current, CTLE code 0) into rx_s2d at each code, a
design-time probe that is not kept. outn - outp at codes 15 and 16 equals the figure without the coarse trim to
0.1 mV at tt. rx_s2d's gain at 1 GHz into two slicers, from a 100 ohm source, is 10.96, 9.41 and 7.49 dB at tt, ss
and ss, -40 C, against 10.93, 9.35 and 7.34 dB for the replica design: the trim's units cost no bandwidth.

rx_s2d's own units were not enlarged for matching. Its share of the spread at the slicer is about 24 mV sigma (an
operating-point run of rx_s2d alone on an ideal input, 30 seeds), half the chain's, and the coarse trim holds it
with the rest; four times the transconductor's area would halve it at the cost of about 70 fF more on the CTLE
output.

| Port | Direction | Notes |
|---|---|---|
| in | input | CTLE output, DC coupled, about 0.9 V |
| cal | input | full swing, high in calibration |
| coarse4 .. coarse0 | input | full swing, sign and magnitude, 15 and 16 are no correction |
| outp | output | in phase with in; the lane crosses it to inn of both slicers |
| outn | output | to inp of both slicers |
| vdd, vss | supply | |

### rx_slicer

An NMOS-input StrongARM (evaluate on ck high, precharge on ck low) with lvt input pair and lvt cross-coupled NMOS, followed by an SR latch. The latch is not a cross-coupled NAND pair. outl and outr each drive one inverter (setl, setr) and nothing else. setl pulls qb down and, through a second inverter (pulll), pulls q up, and setr does the same for the other side. Weak cross-coupled inverters hold q and qb while both sides are precharged, so q holds each decision for a full clock period. q is high when inp is above inn.

The trim is a current trim. Binary-weighted lvt units (W 0.42 um, L 0.35 um) with their gates on an internal bias at an inverter trip point (0.90 V at tt) draw current from left or right, switched in their sources so that the load on left and right never changes with the code. Bits 5 to 3 steer 8, 4 and 2 whole units to the left (bit high) or the right (bit low). Bits 2 to 0 swap a wide and a narrow unit between the sides (widths 1.29, 0.8 and 0.595 um against 0.42 um). A fixed pair on the right (0.595 against 0.42 um) puts zero correction at code 32. The bias node carries 0.5 pF of MIM and 130 fF of MOS gate. Its step follows the process skew (design review X4): 1.70, 2.16 and 1.66 mV at tt, ss and ff behind rx_s2d, 0.68 to 2.84 mV over the crossings, and a carry from code 31 to 32 of 1.38, -1.62 and 4.60 mV. Three redesigns were tried and none is landed (`doc/design_notes.md`): with the units' gates on the inputs' own common mode through two high-value resistors and every unit one device, the step read 1.58, 1.61 and 1.65 mV at tt, ss and ff, but its bias node sits 0.2 us behind its resistors, slower than the calibration's trials, and the offset bench was not run on it.

Raising the code by one lowers the threshold (the value of inp - inn at which q is high half the time) by about 1.58 mV at tt, so a code above 32 favours q = 1.

| Port | Direction | Notes |
|---|---|---|
| inp, inn | input | from rx_s2d outp and outn |
| ck | input | full swing, evaluates on ck high |
| trim5 .. trim0 | input | full swing, offset binary, 32 is zero correction |
| q, qb | output | q = 1 for inp > inn, held until the next decision |
| vdd, vss | supply | |

### rx_clk_s2d

The forwarded clock is AC coupled through 200 fF of MIM (xcouple) onto the first limiting inverter, whose input is biased at its own trip by a 50 kohm res_high_po from its output (xfeedback1); the second limiter takes the first through 100 fF (xcouple2) and is biased the same way (xfeedback2), and the third (4/6 um) follows it directly. All three are the front end's short unit (NMOS at 0.15 um, pfet_01v8_lvt at 0.35 um); with pfet_01v8 the first stage swung 0.38 V at ss, -40 C, 1.71 V. A replica inverter set the first trip before, and its minimum devices sat about 14 mV sigma from the limiter's (design review Y5). The signal then splits into two paths: three inverters to ck, the first at half width (n 2 / p 6 um), and an always-on pass gate plus two inverters to ckb; the half-width inverter delays ck's rise as the pass gate delays ckb's. Weak cross-coupled inverters between the second stages of the two paths align the crossings. The last stages (8/24 um) drive 30 fF each. The even-to-odd sampling interval at ck_d and ckb_d settles at 502, 534, 505 and 505 ps at tt, ss, ff and ss, -40 C in the model's clock deck at CTLE code 7 (design-time runs of the landed circuit; 527 to 599 ps in the lanes before), within 3 ps of its final value by 18 ns. At the smallest clock, 83 mV, the `clock` bench reads 526 ps and 2.9 % duty error without mismatch and 0.16 to 5.71 % over 30 mismatch samples, against up to 24.2 % with the replica (`doc/design_notes.md`).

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

CI's `offset` bench, benches/offset.sp, runs the mission path under mismatch at tt: 30 fixed-seed samples, one
sample a run. `make offset` runs it, and `make offset200` runs 200 samples outside CI.

### Circuit

rx_frontend (rx_tia and rx_ctle at CTLE code 3, the code the model trains at tt) with io_esd and no pad current
drives rx_s2d, whose cal is high, so its transconductor takes the low-passed CTLE output. rx_s2d's outputs drive the
two slicers crossed, as in the lane, through a voltage-controlled source in series with each input, so the slicers
still load rx_s2d and kick back into it, and a search voltage can be added to the difference. The clocks come
through the sizes of rx_delay's output stage, even on ck and odd on ckb. Each q carries the demux data input.
Every device of the front end, rx_s2d and both slicers carries its mismatch.

### Run

Each window is a transient from the operating point at its codes. The bench has no noise, so a trial counts fewer
decisions than the logic does, and the step limit is 30 ps (0.24 mV on the raw offset against 15 ps).

1. Raw offset: coarse 16, fine 32 on both slicers, and a search integrator on each slicer's input that moves the
   input against each decision, 16 mV a decision for 20 ns (320 mV in all), 4 mV for 10 ns, then 0.5 mV. The
   chain remembers its last decision, so the decisions then go round a band of a few mV rather than dithering by
   one step. The offset is the middle of the band that the search spans from 40 to 60 ns.
2. The logic's coarse search, with the search voltage at zero: two successive-approximation searches from bit 4
   down, five trials on the even slicer's decisions and five on the odd's, each a transient of 4 ns and 8
   decisions, where a trial bit stays while that slicer's ones are under 4. The coarse code is the midpoint of the
   two results, rounded up, so that each slicer's fine trim holds half their difference.
3. The logic's fine search at that coarse code: six trials from bit 5 down, each of 12 ns of settling and 8
   decisions, where a trial bit stays while the ones are under 4; then the result and the codes either side
   (clamped at 0 and 63), where the one whose ones are nearest 4 wins, the result on a tie. A slicer left at 0 or 63 with more than three
   quarters of its decisions on one side is flagged, as the logic flags it. Ones are the mean of q over the
   decisions, since q holds each decision for a whole period.
4. Offset after trim: the trained codes with cal low, rx_s2d back on the CTLE output, and the same search as in 1.
   This is the residual on the mission path, with whatever differs between calibration and mission included.

Two shortcuts in steps 2 and 3 leave every result as it would be without them. A trial at codes that an earlier
trial of its kind already ran takes that trial's decisions, since the transient from the same operating point would
repeat to the last digit; the two coarse searches mostly try the same codes, and the last three fine trials mostly
repeat earlier ones. A trial first counts two decisions after its settling; where both slicers' two agree, they
stand for all 8, and only a trial in which a slicer decides both ways, a slicer balanced at its code, runs again to
count all 8. The deck uses the KLU solver.

| Figure | What it is |
|---|---|
| raw_mv, raw_odd_mv | the input difference at the slicer at which decisions balance, coarse 16 and fine 32, even and odd slicer |
| coarse_code, coarse_end | the coarse code that the search trained, and whether it is 0 or 31 |
| trim_even_code, trim_odd_code | the fine codes that the search trained |
| trimmed_even_mv, trimmed_odd_mv | the same difference at the trained codes, on the mission path |
| trimmed_mv | the larger magnitude of the two (row `slicer_offset_trimmed`, 12 mV or less in every sample) |
| flagged_slicers | slicers the search left unbalanced at an end code (row `offset_flagged_slicers`, 0) |
| band_mv | the widest band that a search went round, less one step: the chain's memory of its last decision |

A search whose decisions never changed in its last 20 ns has not reached the threshold. The deck then prints no
offset, and the rows fail. `raw_mv` is the even slicer's, so that its sigma over the samples is that of one slicer
(row `slicer_offset_raw_sigma`, printed).

### Figures

Schematic, at tt: the 30 mismatch samples of `signoff sim signoff/armorlane.toml offset --samples 30` and one run
with `--samples 0`, both on the circuits and deck of commit ee246c9 (run on the working tree before it was
committed, with the same files), against the 30 samples of the replica bench in the clean-clone CI of d00eb42.

| Figure | Without mismatch | 30 samples | 30 samples, replica calibration (d00eb42) |
|---|---|---|---|
| raw_mv (even slicer) | +18.6 mV | mean +14.6 mV, sigma 47.3 mV, -66.5 to +147.3 mV | sigma 36.9 mV |
| raw_odd_mv | +20.0 mV | sigma 51.7 mV, -68.0 to +145.9 mV | sigma 34.4 mV |
| even minus odd, raw | -1.5 mV | sigma 11.5 mV, at most 28.4 mV apart | |
| coarse code | 17 (both searches 17) | 11 to 24, never an end code | none |
| fine codes | 34 and 34 | 20 to 42 | 0 to 63 |
| trimmed_mv | 1.8 mV | 0.21 to 4.35 mV, mean 2.5 mV; 30 of 30 at 12 mV or less | 1.3 to 68.8 mV; 22 of 30 |
| flagged_slicers | 0 | 0 | 18 slicers in 11 samples |
| band_mv | 4.0 mV | 3.0 to 4.6 mV | 4.1 to 5.6 mV |

The rows `slicer_offset_trimmed` (12 mV) and `offset_flagged_slicers` (0) are met. The raw spread is larger than
the replica bench's because it now holds the whole chain: in an operating-point run of the same chain over 30 seeds
(a design-time probe, not kept) the CTLE output alone moves by 12.8 mV sigma at code 3 (3.8 mV at code 0, 19.7 mV
at code 7), which rx_s2d's gain of 3.6 makes about 46 mV at the slicer, and rx_s2d alone on an ideal input adds
24 mV. The CTLE's share comes from its high-pass branches, whose DC current is the difference of an NMOS and a PMOS
biased from a separate trip-point generator. The coarse code used 11 to 24 of its 0 to 31; at code 7 the spread
is about 71 mV sigma at the slicer, which the ±220 mV of the coarse range at its weakest corner holds to about
3 sigma.

The positive raw offset without mismatch (+19 mV) is the slicers' kickback into rx_s2d's unequal output
impedances; see the design notes for the run that traced it. The mission path carries it as well, so calibration
on the mission path nulls it.

`make offset200 JOBS=6` on the circuits and deck of commit ee246c9 (run on the working tree before that commit, with
the same files), 200 fixed-seed samples at tt, schematic, run once outside CI:

| Figure | 200 samples |
|---|---|
| trimmed_mv | 0.21 to 6.66 mV (sample 83), mean 2.4 mV; 200 of 200 at 12 mV or less |
| flagged_slicers | 0 in every sample |
| raw_mv, sigma | 50.9 mV (even slicer), 51.2 mV (odd), -115.5 to +167.7 mV over both |
| even minus odd, raw | sigma 10.4 mV, at most 30.0 mV apart |
| coarse code | 9 to 25, never an end code |
| fine codes | 20 to 50 |
| band_mv | 3.0 to 5.0 mV |

The run shared the machine with a clean-clone CI run for most of its time, and its six samples in flight were held
(stopped and continued) for 18 minutes so that CI's lanes kept to their limit; none reached the bench's 30-minute
limit, and a held sample's figures do not depend on its wall time.

At tt without mismatch, the same searches trained these codes (design review X3):

| Where | coarse | even fine | odd fine |
|---|---|---|---|
| Transistors: the offset bench, no pad current | 17 | 34 | 34 |
| The RTL around the model at tt, the framing word through calibration (its mean is the quiescent level) | 17 | 33 | 32 |
| The RTL around the model at tt, PRBS7 through calibration, as the lane trains | 16 | 41 | 41 |

The two first lie within two codes. With PRBS7 the low-passed level is the eye's centre plus PRBS7's mean (64 ones
against 63 zeros, +3.2 mV at the slicer at tt), and the coarse search's second unit sits 0.8 mV past the
threshold, so PRBS7 moves the coarse code down by one and the fine codes up by about one coarse step. These come
from `benches/logic.py --train tests/cases/parameters_tt.json --ctle 3 --calibration framing` (and `prbs`), wire 0,
on the parameter sets of commit ee246c9.

The deck's searches are tested by tests/test_offset.py around stand-in front end, rx_s2d and slicers with known
thresholds, coarse unit, trim step and hysteresis (tests/cases/offset/standins.sp): the coarse code, the fine codes,
raw and trimmed offsets of both slicers in both orders, a 4 mV band around the same middle, two slicers too far
apart both flagged at opposite end codes, a common offset beyond the coarse range ending at code 0, an offset
beyond the search that prints no offset, and the shortcuts of the Run section against every trial counting all 8
decisions afresh (stand-in slicers that decide both ways at a code, in both orders: the same codes, figures and
count in every trial).

### Run time

The shortcuts of the Run section cut the bench's CPU time by 36 to 46 % and change no figure. A sample carries the
same mismatch in every run, since signoff seeds sample N with N, so you can compare two decks sample by sample with
`signoff sim signoff/armorlane.toml offset --corner tt --samples 30 -j 3`.

The runs below are of that command at tt, 30 fixed-seed mismatch samples, on rx_frontend's extraction (each set of
parallel fingers as one device) with the schematics of io_esd, rx_s2d and rx_slicer; signoff names the rows "on
the schematic", since three of the four blocks are schematics. The old deck is that of commit 0b6b92a, the new one
that of commit 236f711. Each ran on three cores of a machine whose other cores carried other work, so the times
move with that load: the first pair ran 40 minutes apart, the second back to back.

| Run | Deck | CPU minutes (user + sys) | Wall minutes |
|---|---|---|---|
| First pair, old | 0b6b92a | 26.5 | 8.9 |
| First pair, new | 236f711 | 16.9 | 5.9 |
| Second pair, old | 0b6b92a | 27.2 | 9.2 |
| Second pair, new | 236f711 | 14.8 | 5.1 |

A sample now runs 14.5 transients on average against 21: 5.4 coarse trials of 6 ns against 10 of 12 ns, 7.0 fine
trials of 14 ns against 9 of 20 ns (two of them, in samples 4 and 12, ran again to count all 8 decisions), and the
two searches of 60 ns, which are now about half of the bench's time.

The first pair, sample by sample (mV). The second pair printed the same figures. Both decks printed every figure to
the same six digits in every sample, band_mv included, and flagged no slicer.

| Sample | raw even, old / new | raw odd, old / new | trimmed even, old / new | trimmed odd, old / new | codes (coarse, even, odd), old / new | largest difference |
|---|---|---|---|---|---|---|
| 1 | +80.923 / +80.923 | +82.340 / +82.340 | -2.548 / -2.548 | +2.010 / +2.010 | 21, 36, 36 / 21, 36, 36 | 0.000 mV |
| 2 | +91.400 / +91.400 | +88.339 / +88.339 | -0.377 / -0.377 | -0.342 / -0.342 | 21, 34, 34 / 21, 34, 34 | 0.000 mV |
| 3 | +51.052 / +51.052 | +47.137 / +47.137 | +0.125 / +0.125 | +0.502 / +0.502 | 18, 40, 40 / 18, 40, 40 | 0.000 mV |
| 4 | +89.154 / +89.154 | +99.373 / +99.373 | +0.558 / +0.558 | +2.579 / +2.579 | 21, 34, 39 / 21, 34, 39 | 0.000 mV |
| 5 | -3.849 / -3.849 | -22.564 / -22.564 | +1.996 / +1.996 | -0.296 / -0.296 | 14, 38, 30 / 14, 38, 30 | 0.000 mV |
| 6 | +26.106 / +26.106 | +19.349 / +19.349 | +0.285 / +0.285 | +0.029 / +0.029 | 17, 35, 33 / 17, 35, 33 | 0.000 mV |
| 7 | +26.929 / +26.929 | +38.042 / +38.042 | +0.572 / +0.572 | -1.733 / -1.733 | 18, 28, 36 / 18, 28, 36 | 0.000 mV |
| 8 | +12.333 / +12.333 | +10.204 / +10.204 | +1.881 / +1.881 | -1.504 / -1.504 | 16, 39, 39 / 16, 39, 39 | 0.000 mV |
| 9 | -48.846 / -48.846 | -34.218 / -34.218 | +3.081 / +3.081 | +1.455 / +1.455 | 13, 25, 33 / 13, 25, 33 | 0.000 mV |
| 10 | +68.582 / +68.582 | +50.305 / +50.305 | -0.551 / -0.551 | +4.673 / +4.673 | 19, 41, 29 / 19, 41, 29 | 0.000 mV |
| 11 | -22.568 / -22.568 | -28.247 / -28.247 | -1.069 / -1.069 | +2.527 / +2.527 | 13, 43, 35 / 13, 43, 35 | 0.000 mV |
| 12 | -65.573 / -65.573 | -50.487 / -50.487 | +3.106 / +3.106 | -1.047 / -1.047 | 12, 23, 35 / 12, 23, 35 | 0.000 mV |
| 13 | -56.828 / -56.828 | -36.550 / -36.550 | -0.479 / -0.479 | +4.443 / +4.443 | 12, 33, 41 / 12, 33, 41 | 0.000 mV |
| 14 | +6.142 / +6.142 | +20.942 / +20.942 | +2.710 / +2.710 | -0.264 / -0.264 | 17, 26, 34 / 17, 26, 34 | 0.000 mV |
| 15 | +68.841 / +68.841 | +70.771 / +70.771 | -0.739 / -0.739 | -0.287 / -0.287 | 20, 36, 36 / 20, 36, 36 | 0.000 mV |
| 16 | -26.606 / -26.606 | -16.225 / -16.225 | +1.277 / +1.277 | -0.040 / -0.040 | 14, 26, 34 / 14, 26, 34 | 0.000 mV |
| 17 | +74.375 / +74.375 | +70.063 / +70.063 | +3.674 / +3.674 | -1.039 / -1.039 | 20, 33, 33 / 20, 33, 33 | 0.000 mV |
| 18 | +50.781 / +50.781 | +42.923 / +42.923 | -0.348 / -0.348 | +0.170 / +0.170 | 19, 34, 30 / 19, 34, 30 | 0.000 mV |
| 19 | +18.101 / +18.101 | +16.498 / +16.498 | +0.210 / +0.210 | -0.032 / -0.032 | 16, 41, 41 / 16, 41, 41 | 0.000 mV |
| 20 | +97.176 / +97.176 | +89.618 / +89.618 | -1.180 / -1.180 | +1.955 / +1.955 | 22, 34, 30 / 22, 34, 30 | 0.000 mV |
| 21 | +1.176 / +1.176 | +4.661 / +4.661 | -1.704 / -1.704 | +0.228 / +0.228 | 16, 34, 34 / 16, 34, 34 | 0.000 mV |
| 22 | -84.053 / -84.053 | -95.744 / -95.744 | -0.734 / -0.734 | -1.350 / -1.350 | 10, 38, 30 / 10, 38, 30 | 0.000 mV |
| 23 | -42.304 / -42.304 | -59.568 / -59.568 | -0.839 / -0.839 | -1.254 / -1.254 | 12, 36, 28 / 12, 36, 28 | 0.000 mV |
| 24 | -4.010 / -4.010 | -2.493 / -2.493 | +0.150 / +0.150 | -0.482 / -0.482 | 14, 41, 41 / 14, 41, 41 | 0.000 mV |
| 25 | +112.872 / +112.872 | +91.305 / +91.305 | -1.408 / -1.408 | +0.766 / +0.766 | 22, 38, 26 / 22, 38, 26 | 0.000 mV |
| 26 | -22.296 / -22.296 | -10.314 / -10.314 | -0.339 / -0.339 | -0.354 / -0.354 | 14, 31, 39 / 14, 31, 39 | 0.000 mV |
| 27 | +18.432 / +18.432 | +9.197 / +9.197 | +0.480 / +0.480 | +3.464 / +3.464 | 16, 42, 35 / 16, 42, 35 | 0.000 mV |
| 28 | +44.190 / +44.190 | +42.844 / +42.844 | +1.831 / +1.831 | +0.243 / +0.243 | 18, 38, 38 / 18, 38, 38 | 0.000 mV |
| 29 | +88.146 / +88.146 | +75.082 / +75.082 | -2.324 / -2.324 | +1.466 / +1.466 | 21, 34, 26 / 21, 34, 26 | 0.000 mV |
| 30 | -7.576 / -7.576 | -7.413 / -7.413 | -0.664 / -0.664 | +2.562 / +2.562 | 14, 41, 43 / 14, 41, 43 | 0.000 mV |

Largest difference over the 30 samples: 0.000 mV, with the same coarse and fine codes in every sample.

The searches keep their 60 ns and the fine trials their 12 ns of settling, since shorter ones moved the figures or
the codes (see the design notes, Offset bench).

## Notes for integration

- rx_s2d's outputs sit near 0.90 V (tt) and swing mostly on outp. outn moves about a sixth as much, in the opposite direction.
- rx_s2d's transconductor is built from the rx_ctle unit, so the CTLE output sits at its trip point at every corner; calibration on the mission path trims what mismatch leaves. An earlier rx_s2d built from 3/9 um inverters against a 10/30 um source gave 36 mV at the output (about 10 mV at the input).
- Offset calibration needs the far transmitter sending PRBS7 (or another balanced pattern) and about 4 us of settling after cal rises, the low-pass's 0.5 us eight times over.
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

- The offset bench runs at tt only, as the specification's mismatch run does. The coarse trim's steps and range at the other corners and crossings come from an operating-point probe without mismatch.
- Trim at ss and ff was checked at six codes only.
- rx_s2d was driven by a stand-in for the CTLE output (eight units behind 300 ohm), not by rx_frontend.
- The slicer's q load is 10 fF in every run. The demux's own figures assume 5 fF.
