* Clock bench stand-ins: a quiet front end and clock path; tests/test_clock.py adds rx_delay with known edges
.subckt io_esd pad vdd vss
rleak pad vss 1g
.ends
.subckt rx_tia in out vdd vss
rin in vss 1meg
vout out vss 0.9
.ends
.subckt rx_ctle in out ctle2 ctle1 ctle0 vdd vss
vout out vss 0.9
.ends
.subckt rx_clk_s2d in ck ckb vdd vss
rck ck vss 1meg
rckb ckb vss 1meg
.ends
.subckt rx_clkbuf ck ckb ck_out ckb_out vdd vss
rck ck_out vss 1meg
rckb ckb_out vss 1meg
.ends
