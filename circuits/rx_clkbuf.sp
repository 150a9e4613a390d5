* Clock buffer for the delay lines
.subckt rx_clkbuf ck ckb ck_out ckb_out vdd vss

* first stage
xn1a ckx ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a light load on the 8/24 um last stage of rx_clk_s2d; the output stage is 4 times larger
xp1a ckx ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for equal edges
xn1b ckbx ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xn1a
xp1b ckbx ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xp1a

* keepers align the two phases
xk1an ckbx ckx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the stage, pulls crossings together
xk1ap ckbx ckx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xk1bn ckx ckbx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xk1an
xk1bp ckx ckbx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xk1ap

* output stage
xn2a ck_out ckx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 4 into 16 delay lines, rx_div and 400 um of wire
xp2a ck_out ckx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice n
xn2b ckb_out ckbx vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xn2a
xp2b ckb_out ckbx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xp2a

* output keepers
xk2an ckb_out ck_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the driver
xk2ap ckb_out ck_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
xk2bn ck_out ckb_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xk2an
xk2bp ck_out ckb_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xk2ap

* wire estimate
cw_ckx ckx vss 2f
cw_ckbx ckbx vss 2f
cw_ck_out ck_out vss 70f
cw_ckb_out ckb_out vss 70f
.ends rx_clkbuf
