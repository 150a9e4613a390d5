* Single to differential with calibration reference
.subckt rx_s2d in cal outp outn vdd vss

* calibration control
xcalinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcalinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static

* input switch, open in calibration
xswinn in calb gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 500 ohm with xswinp; twice this width gave 2.5 GHz instead of 2.0 at ss but 64 fF instead of 40 on the CTLE
xswinp in cal gate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: pfet_01v8 at mid-rail is off at ss, -40 C, 1.71 V

* replica trip point, tied to the gate in calibration
xrepn ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two rx_ctle units, the trip point of the CTLE output
xrepp ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ the CTLE's short unit, lvt PMOS 3/0.35 per NMOS 2/0.15
xswrefn ref cal gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ speed not needed, small load on gate
xswrefp ref calb gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, as xswinp

* transconductor into the shunt-feedback node
xgmn outn gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units of the CTLE's short unit: one gave a differential gain of 2.3
xgmp outn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ unit ratio, so the trip matches xrepn and the CTLE output

* shunt-feedback inverter, outputs at its input and output
xtisn outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units drive two slicers and xrfb
xtisp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ unit ratio
xrfb outp outn vss sky130_fd_pr__res_high_po_0p69 l=3.45 $ 2.0 kohm, differential gain near 3.6 at tt with the gm of xgmn and xgmp; 2.7 kohm gave 4.5 and more of rx_s2d's mismatch at the slicer

cw_gate gate vss 5f $ wire estimate
cw_ref ref vss 3f $ wire estimate
cw_outp outp vss 10f $ wire estimate, to two slicers
cw_outn outn vss 10f $ wire estimate, to two slicers
.ends rx_s2d
