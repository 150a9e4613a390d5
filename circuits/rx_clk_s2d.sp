* Forwarded clock to full-swing ck and ckb
.subckt rx_clk_s2d in ck ckb vdd vss

* first two limiters, each AC coupled and biased at its own trip by a feedback resistor
* A replica inverter set the first trip before: its minimum devices sat about 14 mV sigma from the limiter's, which
* moved each edge of the smallest clock by up to 110 ps. A limiter biased through its own feedback resistor has no
* replica to mismatch, and the second one's coupling capacitor removes the first one's output offset as well.
xcouple bias_in in sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 93 % of the swing reaches the first gate
xfeedback1 bias_in lim1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm: about 8 kohm at the gate with the limiter's gain, a 60 MHz corner with xcouple
xlim1n lim1 bias_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate against the coupling capacitor
xlim1p lim1 bias_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, the front end's short unit: with pfet_01v8 this stage swung 0.38 V at ss, -40 C, 1.71 V and the clock reached rx_ck only after 15 ns
xcouple2 lim2_in lim1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, a tenth of the second gate's load
xfeedback2 lim2_in lim2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ as xfeedback1
xlim2n lim2 lim2_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xlim1n
xlim2p lim2 lim2_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xlim1p
xlim3n lim3 lim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of two into both paths
xlim3p lim3 lim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xlim1p

* ck path, three inverters
xa1n patha1 lim3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xb1n: the pass gate made ckb rise 22 to 38 ps late, and this slower first inverter matches it
xa1p patha1 lim3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 3
xa2n patha2 patha1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xb2n
xa2p patha2 patha1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ratio 3
xa3n ck patha2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 30 fF of rx_clkbuf
xa3p ck patha2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ ratio 3

* ckb path, a pass gate in place of one inverter delay
xpassn pathb0 vdd lim3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, delay near one inverter
xpassp pathb0 vss lim3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always on
xb1n pathb1 pathb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa2n
xb1p pathb1 pathb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ ratio 3
xb2n ckb pathb1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xa3n
xb2p ckb pathb1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ ratio 3

* weak cross-coupling aligns the two paths
xxan pathb1 patha2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the path inverters
xxap pathb1 patha2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ratio 3
xxbn patha2 pathb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xxan
xxbp patha2 pathb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xxap

cw_bias_in bias_in vss 3f $ wire estimate
cw_lim3 lim3 vss 3f $ wire estimate
cw_ck ck vss 5f $ wire estimate
cw_ckb ckb vss 5f $ wire estimate
.ends rx_clk_s2d
