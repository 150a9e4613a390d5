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

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device.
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

The channel is not IP. `model/channel.py` writes it as a coupled three-line RLGC ladder with skin and dielectric
branches, fitted to a scikit-rf description of the line (`build/channel/channel.sp`, generated).

## Results

RESULTS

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
`make test` prints.
