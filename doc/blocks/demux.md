# Receive demux and clock divider

## Design

rx_demux is built from static transmission-gate master-slave flops (16 transistors each, minimum devices, clocked keepers) with one shared local clock buffer (ck to ck_in to ck_int to ckb_int). The slicer outputs arrive on two phases. The even bit is taken by one flop on ck falling (even_capture), half-way through its 1 ns valid time. The odd bit is taken on ck rising. From there both halves shift on ck rising through two 4-stage shift registers (even0..even3, odd0..odd3). Because an even bit and the odd bit that follows it enter the shift registers on the same edge, the even/odd pairing does not depend on any counter state.

One 2-bit Johnson counter (div4, div4_late) on ck rising divides ck by 4. Its D inputs are NOR gates with the retimed reset (reset_sync, a flop on ck rising), so the counter resets synchronously to 00. A 2-bit Johnson counter has no unused state. The word clock is div4 through a delay pair (L = 0.35 um) and two buffers, and it loads the 8-flop output register q7..q0 in the middle of the shift registers' stable time. ck4 is a parallel buffer of the same node, sized so ck4 rises just before the output flops switch.

rx_div uses the same flops and the same retimed reset circuit, here sampled on ck falling, with its rst driven from the chip's reset and never from demux_reset (README, "Logic"). A 2-bit Johnson counter gives ck250, and a 4-bit Johnson counter gives ck125. Both reset to zero and are clocked on ck falling, so both outputs come from identical flop and buffer paths and rise together. Falling-edge flops give a duty cycle within 2 % of half, while the same counters on ck rising gave ck250 a duty cycle near 52.6 %, because of the skew between ck_int and ckb_int. The 4-bit counter has unused states, which the reset clears. The test starts it in one of them.

### Ports

| Block | Ports in order |
|---|---|
| rx_demux | d_even d_odd ck rst q7 q6 q5 q4 q3 q2 q1 q0 ck4 vdd vss |
| rx_div | ck rst ck250 ck125 vdd vss |

### Timing rules for the lane

| Rule | Value |
|---|---|
| q7..q0 start to move after ck4 rising (50 %) | 21 ps ff, 34 ps tt, 70 ps ss |
| q7..q0 settled (10/90 %) after ck4 rising | 192 ps ff, 238 ps tt, 294 ps ss |
| Capture edge in the receive logic | ck4 falling |
| q setup before ck4 falling, worst of 4 start states | 1878 ps ff, 1847 ps tt, 1806 ps ss |
| q hold after ck4 falling | 1951 ps ff, 1949 ps tt, 1969 ps ss |
| ck4 high time | 2070 ps ff, 2085 ps tt, 2101 ps ss (of 4000 ps) |
| ck4 rising after ck rising | 530 ps ff, 695 ps tt, 927 ps ss |
| rst (rx_demux) | sampled on ck rising, active high |
| First word after release | q0..q7 = e(r-3) o(r-3) ... e(r) o(r), where e(r) is the even bit sampled on the release edge (the first ck rising edge that samples rst low) and o(r) the odd bit of the falling edge after it |
| d_even, d_odd latest change that still works | 540 ps pass at ff, 555 ps pass at tt and ss, 570 ps fails at all three (after the launching ck edge) |
| d_even, d_odd earliest change | 0 ps passes at ss and ff (lower values not tried) |
| rst (rx_div) | sampled on ck falling; ck250 and ck125 rise together on the second falling edge that samples rst low |
| ck falling to ck250 and ck125 rising | 391 ps ff, 465 ps tt, 598 ps ss, skew between them 0.0 ps |
| ck250 and ck125 duty | 49.0 % and 49.5 % ff, 49.7 % and 49.8 % tt, 49.9 % and 50.0 % ss |

Loads assumed: ck4 20 fF, each q 5 fF, ck250 and ck125 20 fF each, plus the wire estimates in the cells. The ck port of each cell is one inverter of n 0.65 / p 1.3 um (a few fF). rst and d_even/d_odd each drive one minimum transmission gate.

### Internal margins (start state 00, slicer delay 200 ps tt, 300 ps ss, 100 ps ff)

| Path | tt | ss | ff |
|---|---|---|---|
| even_capture change after ck falling | 289-317 ps | 380-396 ps | 223-256 ps |
| even0 closes (ck_int rising) after ck falling | 630 ps | 665 ps | 602 ps |
| shift register change after ck rising | 236-325 ps | 313-439 ps | 182-247 ps |
| output register: word clock after last shift change | 392 ps | 509 ps | 304 ps |
| output register: next shift change after word clock | 524 ps | 371 ps | 635 ps |
| reset_sync to div4_d settled after ck rising (full-cycle path) | 395 ps | 514 ps | 298 ps |

These margins are edge-to-edge gaps and do not subtract the flops' own setup and hold times.

### Power

Average supply current per rx_demux with PRBS7 data, over 8 ns after release, including its 5 fF q loads and 20 fF ck4 load: 336 uA tt, 325 uA ss, 350 uA ff. About 0.46 mA of the 0.8 mA per-wire budget is left for the two slicers. rx_div current was not measured.

## Runs

- `pytest tests/test_demux.py` (8 tests, about 30 s): rx_demux at tt from each of the four divider states set by .ic on x1.div4_slaveb, x1.div4, x1.div4_late_slaveb and x1.div4_late (reset_sync set to 0). It checks that each start state first raises ck4 on a different ck edge (0, 3, 2, 1), so the .ic took. rst is then held for 3 cycles and released, and the 2 words after release must equal the sent PRBS7 bits in order with the boundary given above. It also checks the ck4 falling capture window (q stable from 300 ps before to 300 ps after, measured about 1.8 ns each side), that q does not move before ck4 rises, and that the current is below 400 uA. rx_div runs at tt, ss and ff: periods 4 ns and 8 ns within 5 ps after reset, duty within 2 %, outputs low during reset, first rise one ck period after the release edge. The decoder tests feed a missing, truncated, garbled and empty output file, a shifted and a swapped word, and a sine with known crossings.
- `python tests/test_demux.py --corner CORNER` with a working folder for tt, ss and ff gave the corner figures above (all four start states pass at every corner).
- The slicer-delay limits and the internal margins come from design-time scripts that are not kept (both imported the test module).
- Not run: mismatch, supply noise, a stopped ck, or rst released asynchronously near the sampling edge. In that last case a 2-bit Johnson counter can only land in a legal state, so the word boundary moves by one ck period and the bits stay in order.

## Design failures met

- The first bench put four demux instances in one deck and saved every node. It ran for more than 10 minutes and used 2 GB. Fix: `.save` only the ports, one deck per start state (the combined deck ran 9 times slower than one instance alone), and a 50 ps maximum step.
- Subcircuit expansion of the kit's devices took 3.5 s per 340 devices. `set ngbehavior=hsa` and `set ng_nomodcheck` in .spiceinit, as in the kit's own spinit, cut this to 0.8 s. The waveforms matched the default settings to about 1e-12 V.
- At ss the reset retiming flop on ck rising fed the divider on ck falling, a half-cycle path of 165 ps clock delay, 300 ps clk-to-q and 117 ps NOR that left no setup margin. The divider's master flipped back through its keeper at start-up and the count came one edge late. Fix: reset retiming and divider on the same edge (a full-cycle path, 514 ps of 1 ns at ss).
- With the divider on ck falling, the word clock sampled the shift registers only 126 ps before their next change at ss. With the divider on ck rising and no delay, the setup side dropped to 181 ps at ff. Fix: divider on ck rising plus a delay pair of L = 0.35 um inverters (L = 0.5 um overshot at ss and L = 0.3 um left 266 ps at ff), which leaves at least 304 ps on both sides at every corner.
- q began to move at the same instant as ck4 rose (0 ps), against the boundary rule. Fix: a larger ck4 port driver (n 1.5 / p 3 um), so ck4 leads q by 21 to 70 ps.
- rx_div on ck rising gave ck250 a duty cycle near 52.6 % (the 2 % duty check failed at tt and ss) because the slave transmission gate opens on its nMOS first, so rising outputs come early and falling ones late. Fix: rx_div on ck falling, where the two effects cancel (duty 49.0 to 50.0 %).
