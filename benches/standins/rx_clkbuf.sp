* Clock buffer stand-in
.subckt rx_clkbuf ck ckb ck_out ckb_out vdd vss
bck raw vss v = {vdd/2} * (1 + tanh(20 * (v(ck) - {vdd/2})))
bckb rawb vss v = {vdd/2} * (1 + tanh(20 * (v(ckb) - {vdd/2})))
rck raw ck_out 100
cck ck_out vss 200f
rckb rawb ckb_out 100
cckb ckb_out vss 200f
.ends
