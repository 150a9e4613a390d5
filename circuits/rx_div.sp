* Receive logic clock divider

* rst is sampled on ck falling. ck250 and ck125 stay low while it is high and rise
* together 0.4 to 0.6 ns after the second falling edge that samples it low.

.subckt rx_div ck rst ck250 ck125 vdd vss
* local clock phases
xmckin_n ck_in ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; small, keeps the load on ck low
xmckin_p ck_in ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice n for even edges
xmckint_n ck_int ck_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 7 flops, phase skew under 100 ps at ss
xmckint_p ck_int ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n for even edges
xmckbint_n ckb_int ck_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 7 flops, phase skew under 100 ps at ss
xmckbint_p ckb_int ck_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice n for even edges
cw_ck_in ck_in vss 2f ; wire estimate
cw_ck_int ck_int vss 6f ; wire estimate
cw_ckb_int ckb_int vss 6f ; wire estimate

* reset retiming on ck falling
* Flops on ck falling give ck250 and ck125 a duty cycle within 2 % of half.
xmreset_sync_mpassn reset_sync_master ck_int rst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmreset_sync_mpassp reset_sync_master ckb_int rst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmreset_sync_minv_n reset_sync_masterb reset_sync_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmreset_sync_minv_p reset_sync_masterb reset_sync_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmreset_sync_mkeepp1 reset_sync_mkp reset_sync_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_mkeepp2 reset_sync_master ck_int reset_sync_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_mkeepn2 reset_sync_master ckb_int reset_sync_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_mkeepn1 reset_sync_mkn reset_sync_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_spassn reset_sync_slaveb ckb_int reset_sync_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmreset_sync_spassp reset_sync_slaveb ck_int reset_sync_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmreset_sync_sinv_n reset_sync reset_sync_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmreset_sync_sinv_p reset_sync reset_sync_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmreset_sync_skeepp1 reset_sync_skp reset_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_skeepp2 reset_sync_slaveb ckb_int reset_sync_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_skeepn2 reset_sync_slaveb ck_int reset_sync_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmreset_sync_skeepn1 reset_sync_skn reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
cw_rst rst vss 2f ; wire estimate
cw_reset_sync reset_sync vss 2f ; wire estimate

* divide by four
xmdiv4_next_pa div4_next_stack div4_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv4_next_pb div4_d reset_sync div4_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv4_next_na div4_d div4_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv4_next_nb div4_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv4_late_next_pa div4_late_next_stack div4_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv4_late_next_pb div4_late_d reset_sync div4_late_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv4_late_next_na div4_late_d div4_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv4_late_next_nb div4_late_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv4_mpassn div4_master ck_int div4_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_mpassp div4_master ckb_int div4_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_minv_n div4_masterb div4_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv4_minv_p div4_masterb div4_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv4_mkeepp1 div4_mkp div4_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_mkeepp2 div4_master ck_int div4_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_mkeepn2 div4_master ckb_int div4_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_mkeepn1 div4_mkn div4_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_spassn div4_slaveb ckb_int div4_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_spassp div4_slaveb ck_int div4_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_sinv_n div4 div4_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv4_sinv_p div4 div4_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv4_skeepp1 div4_skp div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_skeepp2 div4_slaveb ckb_int div4_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_skeepn2 div4_slaveb ck_int div4_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_skeepn1 div4_skn div4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_mpassn div4_late_master ck_int div4_late_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_late_mpassp div4_late_master ckb_int div4_late_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_late_minv_n div4_late_masterb div4_late_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv4_late_minv_p div4_late_masterb div4_late_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv4_late_mkeepp1 div4_late_mkp div4_late_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_mkeepp2 div4_late_master ck_int div4_late_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_mkeepn2 div4_late_master ckb_int div4_late_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_mkeepn1 div4_late_mkn div4_late_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_spassn div4_late_slaveb ckb_int div4_late_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_late_spassp div4_late_slaveb ck_int div4_late_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv4_late_sinv_n div4_late div4_late_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv4_late_sinv_p div4_late div4_late_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv4_late_skeepp1 div4_late_skp div4_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_skeepp2 div4_late_slaveb ckb_int div4_late_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_skeepn2 div4_late_slaveb ck_int div4_late_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv4_late_skeepn1 div4_late_skn div4_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper

* divide by eight
* Half of this counter's states are unused, so it needs a reset before use.
xmdiv8_0_next_pa div8_0_next_stack div8_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_0_next_pb div8_0_d reset_sync div8_0_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_0_next_na div8_0_d div8_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_0_next_nb div8_0_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_1_next_pa div8_1_next_stack div8_0_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_1_next_pb div8_1_d reset_sync div8_1_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_1_next_na div8_1_d div8_0_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_1_next_nb div8_1_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_2_next_pa div8_2_next_stack div8_1_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_2_next_pb div8_2_d reset_sync div8_2_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_2_next_na div8_2_d div8_1_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_2_next_nb div8_2_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_3_next_pa div8_3_next_stack div8_2_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_3_next_pb div8_3_d reset_sync div8_3_next_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair, twice the n width
xmdiv8_3_next_na div8_3_d div8_2_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_3_next_nb div8_3_d reset_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives one pass gate
xmdiv8_0_mpassn div8_0_master ck_int div8_0_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_0_mpassp div8_0_master ckb_int div8_0_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_0_minv_n div8_0_masterb div8_0_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv8_0_minv_p div8_0_masterb div8_0_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_0_mkeepp1 div8_0_mkp div8_0_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_mkeepp2 div8_0_master ck_int div8_0_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_mkeepn2 div8_0_master ckb_int div8_0_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_mkeepn1 div8_0_mkn div8_0_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_spassn div8_0_slaveb ckb_int div8_0_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_0_spassp div8_0_slaveb ck_int div8_0_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_0_sinv_n div8_0 div8_0_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv8_0_sinv_p div8_0 div8_0_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_0_skeepp1 div8_0_skp div8_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_skeepp2 div8_0_slaveb ckb_int div8_0_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_skeepn2 div8_0_slaveb ck_int div8_0_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_0_skeepn1 div8_0_skn div8_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_mpassn div8_1_master ck_int div8_1_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_1_mpassp div8_1_master ckb_int div8_1_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_1_minv_n div8_1_masterb div8_1_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv8_1_minv_p div8_1_masterb div8_1_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_1_mkeepp1 div8_1_mkp div8_1_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_mkeepp2 div8_1_master ck_int div8_1_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_mkeepn2 div8_1_master ckb_int div8_1_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_mkeepn1 div8_1_mkn div8_1_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_spassn div8_1_slaveb ckb_int div8_1_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_1_spassp div8_1_slaveb ck_int div8_1_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_1_sinv_n div8_1 div8_1_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv8_1_sinv_p div8_1 div8_1_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_1_skeepp1 div8_1_skp div8_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_skeepp2 div8_1_slaveb ckb_int div8_1_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_skeepn2 div8_1_slaveb ck_int div8_1_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_1_skeepn1 div8_1_skn div8_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_mpassn div8_2_master ck_int div8_2_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_2_mpassp div8_2_master ckb_int div8_2_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_2_minv_n div8_2_masterb div8_2_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv8_2_minv_p div8_2_masterb div8_2_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_2_mkeepp1 div8_2_mkp div8_2_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_mkeepp2 div8_2_master ck_int div8_2_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_mkeepn2 div8_2_master ckb_int div8_2_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_mkeepn1 div8_2_mkn div8_2_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_spassn div8_2_slaveb ckb_int div8_2_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_2_spassp div8_2_slaveb ck_int div8_2_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_2_sinv_n div8_2 div8_2_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv8_2_sinv_p div8_2 div8_2_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_2_skeepp1 div8_2_skp div8_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_skeepp2 div8_2_slaveb ckb_int div8_2_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_skeepn2 div8_2_slaveb ck_int div8_2_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_2_skeepn1 div8_2_skn div8_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_mpassn div8_3_master ck_int div8_3_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_3_mpassp div8_3_master ckb_int div8_3_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_3_minv_n div8_3_masterb div8_3_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the slave pass gate
xmdiv8_3_minv_p div8_3_masterb div8_3_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_3_mkeepp1 div8_3_mkp div8_3_masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_mkeepp2 div8_3_master ck_int div8_3_mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_mkeepn2 div8_3_master ckb_int div8_3_mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_mkeepn1 div8_3_mkn div8_3_masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_spassn div8_3_slaveb ckb_int div8_3_masterb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_3_spassp div8_3_slaveb ck_int div8_3_masterb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, loads only an inverter
xmdiv8_3_sinv_n div8_3 div8_3_slaveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the next pass gate and a short wire
xmdiv8_3_sinv_p div8_3 div8_3_slaveb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmdiv8_3_skeepp1 div8_3_skp div8_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_skeepp2 div8_3_slaveb ckb_int div8_3_skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_skeepn2 div8_3_slaveb ck_int div8_3_skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
xmdiv8_3_skeepn1 div8_3_skn div8_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum keeper
cw_div4_d div4_d vss 1f ; wire estimate
cw_div4_late_d div4_late_d vss 1f ; wire estimate
cw_div4 div4 vss 1f ; wire estimate
cw_div4_late div4_late vss 1f ; wire estimate
cw_div8_0 div8_0 vss 1f ; wire estimate
cw_div8_0_d div8_0_d vss 1f ; wire estimate
cw_div8_1 div8_1 vss 1f ; wire estimate
cw_div8_1_d div8_1_d vss 1f ; wire estimate
cw_div8_2 div8_2 vss 1f ; wire estimate
cw_div8_2_d div8_2_d vss 1f ; wire estimate
cw_div8_3 div8_3 vss 1f ; wire estimate
cw_div8_3_d div8_3_d vss 1f ; wire estimate

* output buffers
xmck250b_n ck250b div4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the output inverter
xmck250b_p ck250b div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmck250_n ck250 ck250b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives 20 fF of receive logic
xmck250_p ck250 ck250b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice n for even edges
cw_ck250b ck250b vss 1f ; wire estimate
cw_ck250 ck250 vss 3f ; wire estimate
xmck125b_n ck125b div8_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives the output inverter
xmck125b_p ck125b div8_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice n for even edges
xmck125_n ck125 ck125b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives 20 fF of receive logic
xmck125_p ck125 ck125b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice n for even edges
cw_ck125b ck125b vss 1f ; wire estimate
cw_ck125 ck125 vss 3f ; wire estimate
.ends rx_div
