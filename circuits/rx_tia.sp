* Shunt-feedback inverter TIA
.subckt rx_tia in out vdd vss

* series resistor at the pad
* Six 104 ohm pieces in parallel give 17 ohm. It keeps the real part of the input impedance near 50 ohm at
* 250 MHz, where the input capacitance pulls it down, and it is the secondary resistor of the pad's ESD path.
xseries0 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ 104 ohm at tt; the heads are most of it
xseries1 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as xseries0
xseries2 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as xseries0
xseries3 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as xseries0
xseries4 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as xseries0
xseries5 in gate vss sky130_fd_pr__res_high_po_5p73 l=0.55 $ as xseries0

* input capacitance
xinput0 gate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ four 1.6 pF MIMs with the core's 3.6 pF of gate and the wiring set the input pole: 491 MHz at tt on the extraction (30 x 30 gave 444 MHz and 9.2 dB at 1 GHz there)
xinput1 gate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xinput0
xinput2 gate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xinput0
xinput3 gate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ as xinput0

* inverter core
xcore_n out gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=200 mult=200 $ the CTLE buffer's unit, so both trip points move together; two fingers share a drain, which halves the drain junction and puts the core's pole with its load at 3.3 GHz at tt; 200 units put 1/gm near 22 ohm
xcore_p out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.26 as=0.26 pd=2.48 ps=2.48 m=200 mult=200 $ lvt: with pfet_01v8 the two thresholds add to more than 1.71 V at ss, -40 C; W puts the trip point at 0.90 V

* feedback resistor
xfeedback gate out vss sky130_fd_pr__res_high_po_1p41 l=0.51 $ 390 ohm at tt; (RF + ro)/(1 + A0) is 38 ohm at the gate at tt and 54 ohm at ss; l=0.5 draws a body under Magic's 0.35 um minimum

.ends rx_tia
