* Current-mode pad driver with AC back-termination
.subckt tx_driver d pad vdd vss

* pre-driver
xmpp dn d vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ three times the nfet to offset the high trip point of the final inverter
xmpn dn d vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fanout of four into the final inverter

* final inverter
xmfp out dn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 150 ohm on, equal to the nfet so the current is symmetric
xmfn out dn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ about 150 ohm on, under 10% of RS

* series resistor RS
xrs out pad vss sky130_fd_pr__res_xhigh_po_5p73 l=5 $ about 1.8 kohm plus 150 ohm on sets 0.45 mA; long and wide to keep the kit voltage coefficient far from its negative region

* AC back-termination
* The line is about 70 ohm at 1 GHz and higher below, where most near-end crosstalk lies, and a lower resistance
* steals the driver's own current; 100 ohm and 10 pF gave the least crosstalk penalty in the link model at every corner.
xrt pad bt vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ about 100 ohm with heads
xct1 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF, corner near 160 MHz with 100 ohm
xct2 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct3 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct4 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct5 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct6 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct7 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF
xct8 bt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ eight give 10 pF

cw_dn dn vss 2f $ wire estimate
cw_out out vss 3f $ wire estimate
cw_pad pad vss 10f $ wire estimate
cw_bt bt vss 10f $ wire estimate
.ends tx_driver
