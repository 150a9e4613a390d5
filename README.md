# armorlane

armorlane is a single-ended die-to-die lane IP in SKY130 at 1.8 V. Sixteen data wires at 2 Gb/s and one forwarded
1 GHz half-rate clock cross 25 mm of fine-line organic substrate between a compute chiplet and an I/O chiplet. Each
wire carries 16 bits per 125 MHz word clock.

The receiver is current-mode. The transmitter drives the wire through a series resistor of about 2 kohm, so the
wire carries a current of about ±0.45 mA and swings only a few tens of millivolts. At the receiver an inverter with
resistive shunt feedback (`rx_tia`) terminates the wire near mid-rail. That first stage is deliberately narrow, near
450 MHz, so that its feedback resistor can be large and quiet, and an inverter CTLE (`rx_ctle`) whose NMOS and PMOS
paths are high-passed separately restores the bandwidth. This follows the low-bandwidth first stage with
bandwidth-recovering CTLEs of "A 112-Gb/s -8.2-dBm Sensitivity 4-PAM Linear TIA in 16-nm CMOS With Co-Packaged
Photodiodes" (Patel, Sharif-Bakhtiar and Chan Carusone, IEEE JSSC 2022), Section II-C and Section IV.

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
| `rx_tia` | in out | shunt-feedback inverter first stage |
| `rx_ctle` | in out ctle2 ctle1 ctle0 | inverter CTLE with code-switched high-pass paths |
| `rx_frontend` | in out tia_out ctle2 ctle1 ctle0 | `rx_tia` then `rx_ctle` (parent) |
| `rx_s2d` | in cal outp outn | single-to-differential stage with calibration replica |
| `rx_slicer` | inp inn ck trim5 .. trim0 q qb | StrongARM, SR latch, 6-bit trim |
| `rx_demux` | d_even d_odd ck rst q7 .. q0 ck4 | two 1:4 demuxes on one reset divider |
| `rx_clk_s2d` | in ck ckb | AC-coupled limiting clock stage |
| `rx_clkbuf` | ck ckb ck_out ckb_out | clock buffer for 16 delay lines and `rx_div` |
| `rx_delay` | ck ckb code6 .. code0 ck_d ckb_d | 7-bit delay line of 128 unit loads |
| `rx_div` | ck rst ck250 ck125 | clocks for the receive RTL |

The design record of each block, with its sizing, timing rules and design-time figures, is in `doc/blocks/`, and
each design failure met so far has a note in `doc/design_notes.md`. The plan's review and the test that covers
each of its cases are in `doc/design_review.rst`.

The channel is not IP. `model/channel.py` writes it as a coupled three-line RLGC ladder with skin and dielectric
branches, fitted to a scikit-rf description of the line (`build/channel/channel.sp`, generated).

## Results

The figures below come from one run of `make test` in a clean clone (the CI script), except the CTLE boost at tt
and ff (`make ctle`) and the deskew figures at ff (`make deskew CORNER=ff`), which the rows of that run did not
print. All are from the schematics with junction areas and estimated wire loads. `rx_frontend` is not drawn yet, so
nothing here is from an extracted layout. Transient runs are noiseless and prove no error rate, and each lane run
compares 152 bits.

| Row | Specification | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 errors, neighbours toggling | 0 | 0 of 152 | 0 of 152 | 0 of 152 | `lane` |
| Eye height at the slicer input, differential | 80 mV or more at ss | 833 mV | 546 mV | 1143 mV | `lane` |
| Eye width at the slicer input | 0.5 UI or more at ss (0.65 stretch) | 0.82 UI | 0.73 UI | 0.82 UI | `lane` |
| Energy per bit, with the clock path's share | 60 pJ/bit or less at tt (30 stretch) | 8.4 pJ/bit | 7.5 pJ/bit | 11.2 pJ/bit | `lane` |
| Return loss to 250 MHz, 50 ohm, pad and ESD | -10 dB or better | -13.3 dB | -12.5 dB | -12.1 dB | `match` |
| CTLE boost at 1 GHz, code 0 | 1 dB or less at ss | 0.19 dB | 0.27 dB | 0.12 dB | `ctle` |
| CTLE boost at 1 GHz, code 7 | 7 dB or more at ss | 10.0 dB | 10.9 dB | 8.8 dB | `ctle` |
| Deskew range | 600 ps or more | 881 ps | 1104 ps | 740 ps | `deskew` |
| Largest deskew step | 25 ps or less | 7.3 ps | 9.0 ps | 6.2 ps | `deskew` |
| Smallest deskew step (monotonic) | 0 ps or more | 6.5 ps | 8.3 ps | 5.5 ps | `deskew` |
| Clock edges lost while the code ramps | 0 (own row) | 0 | 0 | 0 | `deskew` |

The planted fault `tests/faults/rx_delay_swapped_weight.patch` swaps the weights of code bits 0 and 1 in the delay
line's decoder. In that run's fault rerun it drove the smallest deskew step to -7.3 ps at tt and -8.9 ps at ss; the
ff rerun was cut off by the old 30-minute limit, which the deskew bench now raises to 60 minutes.

The lane runs at fixed codes until training lands: CTLE code 7, slicer trims at 32 (no correction), and a delay
code per corner (80 at tt, 62 at ss, 72 at ff) set from the sampling offset that an earlier lane run measured at
that corner. With those codes the even slicer samples within 3 ps of the eye centre at every corner. The lane
bench prints each code and its reason.

Not yet built, and listed in `signoff/pending` with the reason: the slicer offset bench with mismatch, the NumPy
link model (crosstalk penalty and the model's agreement with the transistors), the SystemVerilog logic with its
training loops, cocotb bench and reset test, its OpenROAD flow, the layout of `rx_frontend`, and the `tables`,
`budget`, `train`, `layout` and `datasheet` targets.

![Eye at the slicer input, slow corner](doc/figures/lane_eye_ss.png)

The eyes at ss (above) and tt (`doc/figures/lane_eye_tt.png`) were drawn by `benches/lane.py --plot` from the lane
folders of that run.

The channel's loss and crosstalk are in `doc/figures/channel_loss.png` (-3.0 dB, far-end crosstalk -26 dB and
near-end crosstalk -21 dB at 1 GHz, from the ladder in ngspice).

## Set-up and use

You need `ngspice` and `signoff` on the PATH, Python 3 with `venv`, and `make`. `signoff` is the project's sign-off
command (`signoff help`); only a run whose last line is `SIGNOFF PASS` is signed off. On a fresh machine these two
commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | builds the Python environment and the channel, then runs the transistor lane at one corner |
| `make test` | runs the tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets run one bench at one corner: `make match`, `make ctle` and `make deskew` (with `CORNER=tt`, `ss` or
`ff`). The targets `tables`, `budget`, `train`, `layout` and `datasheet` are not built yet and say so.

Every figure not yet met, and every part of the specification not yet built, stands in `signoff/pending`, which
`make test` prints. A whole `make test` takes over an hour on 8 cores, most of it in the deskew bench at ff (32 minutes
alone) and its rerun under the planted fault, which is more than the 30 minutes that CI aims at.

The lane bench, `benches/lane.py`, builds its deck from the netlists that `signoff` hands it, runs ngspice and
prints `bit_errors`, `bits_compared`, `eye_height_mv`, `eye_width_ui` and `energy_pj_per_bit`, with the sampling
offset and the power of each supply group. `--standins tx_driver,rx_frontend,...` replaces the named blocks by the
behavioural stand-ins in `benches/standins/`, which served the lane's bring-up and are never in the sign-off cell
list. `benches/tx.sp` is the transmitter's own bench (serializer and driver into a fixed receiver load); it is not
in the sign-off configuration. To measure an earlier run again and draw its eye, give it the run's folder:

    .venv/bin/python benches/lane.py --analyse build/signoff/armorlane.sim.lane/spec/lane/tt --plot eye.png
