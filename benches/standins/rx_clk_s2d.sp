* Clock single-to-differential stand-in
.subckt rx_clk_s2d in ck ckb vdd vss
vtrip trip vss 0.9
ccouple in coupled 2p
rbias coupled trip 2k
bck ck vss v = {vdd/2} * (1 + tanh(40 * (v(coupled) - 0.9)))
bckb ckb vss v = {vdd/2} * (1 - tanh(40 * (v(coupled) - 0.9)))
.ends
