# Transmitter notes (tx_div2, tx_clkdiv, tx_mux2, tx_serializer, tx_driver)

## Design

One tx_clkdiv serves the 16 data serializers and the forwarded-clock mux. It buffers the 1 GHz input
clock into ck1g and ck1gb and divides by 2, 4 and 8 with three tx_div2 cells. Every mux is the same
tx_mux2 cell: two clocked (C2MOS) inverters into a common node and an output inverter, with a
clocked-inverter latch on d1 that is transparent while sel is high. While sel is high the output is
d0, while sel is low it is the latched d1, so each rank sends its d0 input first and both inputs may
change while sel is low.

| Rank | Select | Inputs change while | Output rate |
|---|---|---|---|
| first (4 muxes) | ck250b | ck250 is high | 500 Mb/s |
| second (2 muxes) | ck500 | ck500 is low | 1 Gb/s |
| last (1 mux) | ck1g | ck1g is low | 2 Gb/s |

Each rank's data must change while its select is low, so each divider toggles on the edge that ends
the high half of the faster select: the 500 MHz divider toggles on the falling edge of the input clock
(it is clocked by the input buffer output cka, ahead of the 1 GHz buffers), and the 250 MHz divider is
clocked by ck500b. Two extra inverters in each 1 GHz path delay ck1g and ck1gb so that the 1 Gb/s
data change lands in the middle of the ck1g low half. Cross-coupled inverter pairs at three points of
the two 1 GHz paths hold ck1g and ck1gb within 2 ps (tt), 9 ps (ss) and 6 ps (ff) of each other.
The 125 MHz divider toggles on ck250 rising and serves only the RTL.

The first-rank inputs are paired (d0 d4, d2 d6, d1 d5, d3 d7 into muxes a, b, c, d; a and b into the
even second-rank mux, c and d into the odd one), so a word leaves the wire as d0, d1, .. d7.
The forwarded clock is one more tx_mux2 with d0 at vdd and d1 at vss on ck1g/ck1gb, then its own
tx_driver. Its pad rises on the ck1g rising edge, which is also the start of bits d0, d2, d4 and d6.

tx_driver is a pre-driver, a final inverter of about 150 ohm each way, RS of res_xhigh_po_5p73
(l=5 um, about 1.8 kohm) and the back-termination: one res_high_po_5p73 (l=0.5 um), about 100 ohm with its
heads, in series with eight 25 x 25 um cap_mim_m3_1 (10 pF) to vss. The values give the least crosstalk penalty
in the link model (see the design notes). The figures below this paragraph were measured with the first
back-termination of 50 ohm and 5 pF and were not run again.

### Ports

| Subcircuit | Ports in order |
|---|---|
| tx_div2 | ck rst q qb vdd vss |
| tx_clkdiv | ck rst ck1g ck1gb ck500 ck500b ck250 ck250b ck125 vdd vss |
| tx_mux2 | d0 d1 sel selb y vdd vss |
| tx_serializer | d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b y vdd vss |
| tx_driver | d pad vdd vss |

## Timing rules for the lane

Reset. rst is asynchronous and active high; all three dividers hold q=0 while it is high. Release it
(50 % at the tx_clkdiv pin) between 0.2 ns before and 0.4 ns after a rising edge R of the input clock
ck. On the final cells, releases at R-0.35, R-0.2, R and R+0.42 ns pass at tt and ff, and at ss R-0.2,
R and R+0.42 ns pass while R-0.35 ns fails: that release falls 150 ps after a falling edge of ck, before
the weak master keeper of the first divider has flipped, so the divider toggles once too often.

Clocks after reset. ck500 first rises after the ck falling edge at R+0.5 ns, ck250 first rises after
the ck falling edge at R+1.5 ns, then every 4 ns. The ck250 pin lags that ck falling edge by t250:

| Corner | t250 (ns) |
|---|---|
| tt | 0.90 |
| ss | 1.14 |
| ff | 0.71 |

Data inputs. d0..d7 of a word may change between 0 and 2.5 ns after a ck250 rising edge, measured
at the ck250 pin (50 %), at every corner. The pass region was bisected on the final cells (64 bits per
point, 40 to 60 ps resolution) with data edges of 100 ps through 1 kohm:

| Corner | earliest change (ns after the ck250 pin edge) | latest change |
|---|---|---|
| tt | -0.150 (fails at -0.188) | +2.900 (fails at +2.950) |
| ss | -0.188 (fails at -0.225) | +2.650 (fails at +2.700) |
| ff | -0.113 (fails at -0.150) | +3.100 (fails at +3.150) |

The rule's limits, 0 and +2.5 ns, were also run at each corner with no errors. In input-clock terms the
common pass region is 0.95 to 3.79 ns after the ck falling edge that makes ck250 rise (R+1.5 ns+4k ns).
benches/tx.sp launches at 2.0 ns after that edge, which is 1.10 ns (tt), 0.86 ns (ss) and 1.29 ns (ff)
after the ck250 pin edge.

First bit. The word launched after the first ck250 rising edge (R+1.5 ns+t250) leaves first, d0 first.
Its d0 leaves on the ck1g rising edge produced by the ck rising edge at R+5 ns and starts at the data
pad 5.60 ns (tt), 5.76 ns (ss) and 5.48 ns (ff) after R. Bits before that carry the latches' start-up contents and
must be ignored.

Loads assumed. tx_clkdiv holds a 150 fF wire estimate on each of its six select outputs for the clock
bus across 17 serializers and 20 fF on ck125. The bench adds the RTL clock input on ck250 and ck125
(20 fF each) and, in place of the other 15 serializers, 105 fF on ck1g and ck1gb, 180 fF on ck500
and ck500b and 360 fF on ck250 and ck250b: 15 times the charge that one serializer's select pins draw
per edge (5 to 7.5 fF, 12 fF and 24 fF per pin, measured at tt). The lane top must not add the bus
wire again.

## Measured figures

benches/tx.sp through `signoff sim` on a working configuration (cells tx_div2, tx_mux2, tx_driver),
schematic with wire estimates, launch 2 ns after the nominal ck250 edge, 128 PRBS7 bits
(b[n] = b[n-6] xor b[n-7], seeded with ones), load 55 ohm to 0.9 V with 150 fF on each pad.

| Figure | tt | ss | ff |
|---|---|---|---|
| bit_errors of bits_compared | 0 of 128 | 0 of 128 | 0 of 128 |
| bit_errors_shifted_by_one (check that the compare can fail) | 64 | 64 | 64 |
| eye margin at mid-UI against 0.9 V (mV) | 8.6 | 5.8 | 10.5 |
| DC signal current, half of high minus low (uA) | 453 | 373 | 563 |
| load current high / low (uA) | 453 / -453 | 358 / -389 | 584 / -541 |
| driver output rise / fall, 20-80 % (ps) | 26 / 24 | 35 / 30 | 20 / 18 |
| ck1g edge to data pad, mean of all edges (ps) | 229 | 293 | 185 |
| ck1g edge to clock pad, mean of 8 edges (ps) | 217 | 280 | 169 |
| data minus clock delay (ps) | 11 | 14 | 15 |
| data pad edge spread at 0.9 V (ps) | 46 | 71 | 69 |
| driver output edge spread at vdd/2 (ps) | 15 | 31 | 24 |
| clock pad duty (%) | 49.8 | 47.9 | 49.4 |
| ck250 pin after its nominal edge (ps) | 898 | 1141 | 714 |
| first bit after rst release (ns) | 5.60 | 5.76 | 5.48 |
| serializer and driver of one wire (mA) | 0.37 | 0.32 | 0.44 |
| tx_clkdiv with all select loads (mA) | 3.33 | 3.20 | 3.48 |
| clock mux and driver (mA) | 0.37 | 0.31 | 0.43 |

At tt one wire's transmitter takes 0.37 mA against the 1.5 mA budget. tx_clkdiv, shared by 16 wires,
adds 0.21 mA a wire. The data pad's 0.9 V crossings spread by 46 to 71 ps while the driver output
spreads by 15 to 31 ps: the rest is the back-termination. Above its corner (about 640 MHz) the pad sees
55 ohm in parallel with 50 ohm, at DC only 55 ohm, so the pad swings about half as much at 1 GHz as at
DC and the level of each bit depends on the bits before it (baseline shift with a 0.5 ns time constant).
The receiver sees this as a low-frequency shelf of about 6 dB on top of the channel loss.

At ss the load source is 0.9 V against vdd/2 = 0.855 V, so the high and low currents differ by 8 %.

## Design failures met

- The first divider was clocked by the buffered ck1gb and drove ck500 through three stages: the
  1 Gb/s data changed 600 ps after ck1g fell, inside the next ck1g high half, and the output glitched.
  Fix: clock that divider from the input buffer output cka, two-stage ck500/ck250 buffers, wider
  divider output devices, and two delay inverters in each 1 GHz path. On that revision the data changed
  219 ps (tt), 285 ps (ss) and 166 ps (ff) after ck1g fell, inside a 500 ps low half.
- A 7/3 um final inverter gave 0.36/0.40 mA at tt: the pfet has about 500 ohm on in triode. Fix:
  24/5.5 um (about 150 ohm each way) and a shorter RS.
- The clock pad duty was 53 % and the data edges spread 37 ps at tt: ck1gb fell 19 ps early and rose
  11 ps late against ck1g, and the mux and driver were faster rising than falling. Fix: cross-coupled
  pairs at three points of the 1 GHz chain, equal final stages, retuned input buffer, mux pfets and
  pre-driver ratio.
- The kit's res_xhigh_po voltage coefficient, 1 - bp2 + bp2*sqrt(1 + (bq2*V*Efac)^2), turns negative
  when V*Efac exceeds about 7. With RS as res_xhigh_po_1p41 l=1.2 um (Efac about 0.68) the operating
  point of a small deck at ss landed on a false solution with 11.5 V across the body, the driver output
  at 4 V and the pad at -1.65 V. Fix: RS as res_xhigh_po_5p73 l=5 um (Efac about 0.19, negative only
  beyond 37 V). Check the operating point of any deck with a short res_xhigh_po.
- `m=` on a subcircuit instance was not honoured for kit MOSFETs and gave a wrong value for kit
  resistors, and the kit resistors' `mult` does not divide the resistance. So the back-termination
  uses two instances, and the bench models the other 15 serializers' select loads as capacitors.
- In the ngspice control language `!=` is silently false and `>` in a `let` redirects to a file; the
  bench uses `gt`, `lt` and arithmetic.

## What was run and what was not

Run: the bench at tt, ss and ff (figures above); the launch window bisected at three corners; the
reset release points listed above; a tt run with 15 real serializers in place of the replica
capacitors, which agreed with the capacitor bench within 12 ps on ck250 (910 against 898 ps), 1 ps on
the clock pad delay and 1.3 % on the tx_clkdiv current (3.37 against 3.33 mA), with no bit errors.
Not run: mismatch, layout or extraction, the real channel and receiver (the load is an ideal 0.9 V source), io_esd on the
pad, supply noise, and the lane with 16 wires switching together.
