* Transmit clock buffers and dividers
.subckt tx_clkdiv ck rst ck1g ck1gb ck500 ck500b ck250 ck250b ck125 vdd vss

* input buffer
xmi0p cka ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both 1 GHz paths and the first divider
xmi0n cka ck vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ ratio to the pfet sets a 50 % ck1g duty

* true 1 GHz phase, four more inversions; the delay ahead of ck1g keeps the 1 Gb/s data
* change near the middle of the ck1g low half, after the divider tapped at cka
xmt0p ckt0 cka vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched by the pass gate of the complement
xmt0n ckt0 cka vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
xmtap ckta ckt0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay stage
xmtan ckta ckt0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmtbp cktb ckta vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay stage
xmtbn cktb ckta vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmt1p ckt1 cktb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fanout of five into the final stage
xmt1n ckt1 cktb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half the pfet
xmt2p ck1g ckt1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 40 ps edges into 17 mux selects and the bus wire
xmt2n ck1g ckt1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pfet 2.5 times wider for equal edges

* complement 1 GHz phase, an always-on pass gate stands in for one inversion
xmc0n cka vdd ckc0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay equal to the true side inverter
xmc0p cka vss ckc0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay equal to the true side inverter
xmcap ckca ckc0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay stage
xmcan ckca ckc0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmcbp ckcb ckca vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay stage
xmcbn ckcb ckca vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xmc1p ckc1 ckcb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ mirror of the true side
xmc1n ckc1 ckcb vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ mirror of the true side
xmc2p ck1gb ckc1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ mirror of the true side
xmc2n ck1gb ckc1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror of the true side

* cross-coupled pairs align the two phases at three points of the chain
xmxcp ckca ckta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the stage it aligns
xmxcn ckca ckta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the stage it aligns
xmxdp ckta ckca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the stage it aligns
xmxdn ckta ckca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the stage it aligns
xmxap ckc1 ckt1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half the stage it aligns
xmxan ckc1 ckt1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ half the stage it aligns
xmxbp ckt1 ckc1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half the stage it aligns
xmxbn ckt1 ckc1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ half the stage it aligns
xmxep ck1gb ck1g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of the final stage
xmxen ck1gb ck1g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of the final stage
xmxfp ck1g ck1gb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a quarter of the final stage
xmxfn ck1g ck1gb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of the final stage

* 500 MHz, toggles on the falling edge of the input clock; tapped ahead of the 1 GHz buffers
* so that the 1 Gb/s data changes in the low half of ck1g
xdiv500 cka rst q500 qb500 vdd vss tx_div2

* 500 MHz buffers, two inversions each
xm5a1p ck500a1 q500 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of five into the final stage
xm5a1n ck500a1 q500 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet
xm5a2p ck500 ck500a1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 32 mux selects, the next divider and the bus wire
xm5a2n ck500 ck500a1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same edges falling
xm5b1p ck500b1 qb500 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the true side
xm5b1n ck500b1 qb500 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the true side
xm5b2p ck500b ck500b1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ mirror of the true side
xm5b2n ck500b ck500b1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ mirror of the true side

* 250 MHz, toggles on the falling edge of ck500 so the 500 Mb/s data changes while ck500 is low
xdiv250 ck500b rst q250 qb250 vdd vss tx_div2

* 250 MHz buffers, two inversions each
xm2a1p ck250a1 q250 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of six into the final stage
xm2a1n ck250a1 q250 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet
xm2a2p ck250 ck250a1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 64 mux selects, the RTL clock and the bus wire
xm2a2n ck250 ck250a1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same edges falling
xm2b1p ck250b1 qb250 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of the true side
xm2b1n ck250b1 qb250 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of the true side
xm2b2p ck250b ck250b1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ mirror of the true side
xm2b2n ck250b ck250b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of the true side

* 125 MHz for the RTL, toggles with ck250 rising
xdiv125 ck250 rst q125 qb125 vdd vss tx_div2

* 125 MHz buffer, two inversions
xm1a1p ck125a1 q125 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on the divider
xm1a1n ck125a1 q125 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
xm1a2p ck125 ck125a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one RTL clock input and its wire
xm1a2n ck125 ck125a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* local nets
cw_cka cka vss 2f $ wire estimate
cw_ckt0 ckt0 vss 2f $ wire estimate
cw_ckc0 ckc0 vss 2f $ wire estimate
cw_ckta ckta vss 2f $ wire estimate
cw_cktb cktb vss 2f $ wire estimate
cw_ckca ckca vss 2f $ wire estimate
cw_ckcb ckcb vss 2f $ wire estimate
cw_ckt1 ckt1 vss 5f $ wire estimate
cw_ckc1 ckc1 vss 5f $ wire estimate
cw_qb500 qb500 vss 2f $ wire estimate
cw_q500 q500 vss 2f $ wire estimate
cw_ck500a1 ck500a1 vss 5f $ wire estimate
cw_ck500b1 ck500b1 vss 5f $ wire estimate
cw_qb250 qb250 vss 2f $ wire estimate
cw_q250 q250 vss 2f $ wire estimate
cw_ck250a1 ck250a1 vss 5f $ wire estimate
cw_ck250b1 ck250b1 vss 5f $ wire estimate
cw_q125 q125 vss 2f $ wire estimate

* clock bus across the 17 serializers, about 0.8 mm each
cw_ck1g ck1g vss 150f $ wire estimate
cw_ck1gb ck1gb vss 150f $ wire estimate
cw_ck500 ck500 vss 150f $ wire estimate
cw_ck500b ck500b vss 150f $ wire estimate
cw_ck250 ck250 vss 150f $ wire estimate
cw_ck250b ck250b vss 150f $ wire estimate
cw_ck125 ck125 vss 20f $ wire estimate
.ends tx_clkdiv
