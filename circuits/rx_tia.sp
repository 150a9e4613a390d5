* Shunt-feedback inverter TIA
.subckt rx_tia in out vdd vss

* inverter core
xcore_n out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=150 $ the CTLE main stage's unit, so both trip points move together; L = 1 um for A0 near 8, 150 units for 3.6 mA
xcore_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.26 as=0.26 pd=2.48 ps=2.48 m=150 $ lvt: with pfet_01v8 the two thresholds add to more than 1.71 V at ss, -40 C; W puts the trip point at 0.90 V

* feedback resistor
xfeedback in out vss sky130_fd_pr__res_high_po_1p41 l=0.8 $ 400 ohm at tt; RF/(1+A0) is 35 to 63 ohm over the corners and crossings

* wire estimates
cw_in in vss 10f
cw_out out vss 8f
.ends rx_tia
