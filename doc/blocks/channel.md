# Channel model

The channel is a model of the substrate, not IP. `model/channel.py` describes 25 mm of fine-line microstrip by its per-metre line equations, solves three coupled lines exactly in NumPy as the target, fits a lumped RLGC ladder to it and writes that ladder as plain R, L, C and K elements to `build/channel/channel.sp`:

```
python3 model/channel.py build/channel --plot doc/figures/channel_loss.png
```

(`make channel` runs it with the project's venv.) The option `--io-esd` sets the io_esd capacitance at typical (default 50 fF), and the pads in the netlist hold 150 fF less that value.

## Subcircuits

| Subcircuit | Ports, in order | Contents |
|---|---|---|
| channel3 | a_left a_victim a_right b_left b_victim b_right vss | victim and both neighbours, coupled L (K) and C, pads at all six ends |
| channel1 | a b vss | the same line alone, for the forwarded clock, with its pads |

End a is the transmitter and end b the receiver. All three lines of channel3 have the same self inductance and capacitance. The outer lines carry the coupling capacitance to their unmodelled outer neighbours as capacitance to vss, so every line has the same impedance. channel1 is the victim with its neighbours held at ground.

## Line equations

Per metre, with f in Hz and f_ref = 1 GHz:

- Z(f) = j·2πf·L + Rdc + Rs·(1 + j)·sqrt(f / f_ref), skin effect with equal resistance and internal reactance.
- Y(f) = j·2πf·C·ε(f), with ε(f) a Djordjevic-Sarkar permittivity (1 kHz to 1 THz) normalised to a real part of 1 and a loss tangent tanδ at 1 GHz.
- Mutual terms j·2πf·Lm and -j·2πf·Cm between adjacent lines only (no mutual loss).

| Parameter | Value |
|---|---|
| Length | 25 mm |
| Z0, lossless limit, sqrt(L/C) | 50 ohm |
| Effective permittivity, delay | 3.0, 144 ps |
| L, C | 289 nH/m, 116 pF/m |
| Rdc | 200 ohm/m (5.0 ohm) |
| Rs at 1 GHz | 1316 ohm/m |
| tanδ at 1 GHz | 0.01 |
| kL = Lm/L, kC = Cm/C | 0.3585, 0.0724 |
| Pad and ESD per end | 150 fF (100 fF in the netlist plus io_esd) |

Rs was set for |S21| = -3.0 dB at 1 GHz between 50 ohm ports with 150 fF at each end. kL and kC were set together for a far-end crosstalk of -26 dB and a near-end crosstalk of -21 dB at 1 GHz (one neighbour onto the victim). The near-end figure sits in the middle of the -19 to -23 dB that the design review expects beside -26 dB far-end.

Note that the strong skin loss makes the line dispersive. Its characteristic impedance is 50 ohm only in the lossless limit:

| Frequency | abs(Zc) | Phase |
|---|---|---|
| 250 MHz | 87.6 ohm | -18.5° |
| 1 GHz | 69.2 ohm | -12.6° |
| 5 GHz | 58.8 ohm | -7.0° |

This follows from the specification's loss. 3 dB in 144 ps of delay needs a series resistance near 0.8·ωL at 1 GHz, and the skin effect adds an equal internal reactance. A lower lossless Z0 lowers the whole table (about 34 ohm, with Rs retuned for the same loss, gives 50 ohm at 1 GHz). A back-termination or receiver match that aims at the line rather than at 50 ohm should use the 1 GHz value.

## Ladder

Each of 20 pi segments (1.25 mm, 7.2 ps) holds, per line, a series R0 and main inductor L0 with five parallel R-L skin branches in series, and at each node a capacitance to vss with three series R-C dielectric branches. The end nodes hold half a segment. The K coupling sits on the main inductors. Branch corners are fixed and log-spaced (skin 15 MHz to 10 GHz, dielectric 20 MHz to 5 GHz), so a non-negative least-squares fit of the real and imaginary parts, each relative to the target, gives the element values. The fit band is 10 MHz to 5 GHz.

| Per metre | Value |
|---|---|
| R0 | 276 ohm/m |
| L0 (coupled) | 321 nH/m, K = 0.3226 |
| Skin branches R | 148, 261, 615, 1303, 3568 ohm/m |
| Skin branches L | 1565, 520, 245, 104, 57 nH/m |
| C (self) | 113.2 pF/m; to vss 96.4 pF/m (victim), 104.8 pF/m (outer) |
| Cm | 8.37 pF/m |
| Dielectric branches C | 2.22, 1.98, 2.26 pF/m |
| Dielectric branches R | 3592, 267, 14.1 ohm·m |

Element count: channel3 1249, channel1 389.

Note that the ladder's DC resistance is R0, 6.9 ohm over the line against the target's 5.0 ohm. The sqrt(f) law is not physical below about 10 MHz, so the fit matches the resistance from 10 MHz up, and the ladder's DC loss is 0.58 dB instead of 0.43 dB.

## Measured figures

All at 50 ohm ports with 150 fF at each end, from the ngspice-45 .ac run of channel3 with a 50 fF io_esd stand-in at each port (`pytest tests/test_channel.py`, and the generator run above). The channel has no process corner, so these hold at tt, ss and ff for an io_esd of 50 fF.

| Figure at 1 GHz | Ladder (ngspice) | Target |
|---|---|---|
| Victim abs(S21) | -2.99 dB | -3.00 dB |
| Far-end crosstalk, one neighbour | -25.97 dB | -26.00 dB |
| Near-end crosstalk, one neighbour | -20.98 dB | -21.00 dB |

| Check | Result |
|---|---|
| Ladder against target, abs(S21) | 0.019 dB worst to 2 GHz, 0.106 dB to 5 GHz |
| Ladder against target, FEXT and NEXT | 0.038 and 0.050 dB to 2 GHz |
| Modal target against scikit-rf DistributedCircuit, single line | 1e-14 |
| 500 ps pulse, 30 ps edges, channel1 with 50 fF io_esd stand-ins, transient against FFT of the scikit-rf line's S21 with its 150 fF pads | peak 409.3 against 410.6 mV, worst difference 2.44 % of peak (on the rising edge), limit 3 % |
| The same with the line resistance doubled (a ladder fitted to twice Rdc and Rs) | peak 343.9 mV, worst difference 34.8 %, caught by the test |

For a 1 V, 500 ps pulse with 30 ps edges from 50 ohm into 50 ohm on all ends (FFT of the ladder's S-parameters, DC to 50 GHz), the victim peaks at 407 mV. Each neighbour's far-end pulse peaks at -72 mV at its edges and gives -3.4 mV at the victim's peak. Each neighbour's near-end pulse peaks at 41 mV and gives -27 mV at the victim's peak.

Transient cost of channel3 alone, 100 ns, PRBS7 at 2 Gb/s with 30 ps edges on all three lines, 50 ohm at both ends (ngspice-45, one thread): 6.7 s with a 5 ps step (21 300 points), 3.1 s with a 20 ps step (9 500 points).

## Design failures met

- The first conductor law, Rdc·sqrt(1 + jf/fs), gave far-end crosstalk near -37 dB with the kL - kC of a lossless estimate. Its internal inductance at 1 GHz is comparable to the external one and dilutes kL. Fixed by tuning kL and kC on the full lossy three-line solution, not on the lossless formula.
- Pinning the ladder's R0 to Rdc left the fit unable to follow the sqrt(f) rise below 10 MHz and gave 0.15 dB error on far-end crosstalk. R0 is now free in the fit, at the cost of the DC difference noted above.
- A lossless check with kL = kC still showed -43 dB far-end crosstalk. The uncoupled pad capacitors break the homogeneous medium, so that check runs without pads.

## Not done

- The channel does not follow the process corners. The io_esd capacitance is taken at typical, as the architecture asks, so the pad total is 150 fF only at tt.
- No T element carries the delay. The ladder holds the delay itself, and a T line could not carry the coupling.
- Mutual resistance through the shared ground return and coupling to the second neighbour are not modelled.
