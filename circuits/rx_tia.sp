* Shunt-feedback inverter TIA
.subckt rx_tia in out vdd vss

* inverter core
xcore_n out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=100 $ long L for gain and for the 6.5 pF of gate that sets the 450 MHz input pole, W for 3.2 mA
xcore_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=73 $ minimum L because pfet_01v8 reaches |VT| near 1 V above L = 0.25 um; W puts the trip point near 0.9 V

* feedback resistor
xfeedback in out vss sky130_fd_pr__res_high_po_1p41 l=1.1 $ 530 ohm at tt, so RF/(1+A0) is 57 ohm with A0 near 8

* wire estimates
cw_in in vss 10f
cw_out out vss 8f
.ends rx_tia
