* 8:1 serializer tree
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b y vdd vss

* first rank, 500 Mb/s; select is ck250b so inputs may change while ck250 is high
* Each mux sends its d0 input first, so the inputs are paired to leave the wire as d0, d1, .. d7.
xmux1a d0 d4 ck250b ck250 sa vdd vss tx_mux2
xmux1b d2 d6 ck250b ck250 sb vdd vss tx_mux2
xmux1c d1 d5 ck250b ck250 sc vdd vss tx_mux2
xmux1d d3 d7 ck250b ck250 sd vdd vss tx_mux2

* second rank, 1 Gb/s
xmux2e sa sb ck500 ck500b even vdd vss tx_mux2
xmux2o sc sd ck500 ck500b odd vdd vss tx_mux2

* last rank, 2 Gb/s
xmux3 even odd ck1g ck1gb y vdd vss tx_mux2

cw_sa sa vss 2f $ wire estimate
cw_sb sb vss 2f $ wire estimate
cw_sc sc vss 2f $ wire estimate
cw_sd sd vss 2f $ wire estimate
cw_even even vss 2f $ wire estimate
cw_odd odd vss 2f $ wire estimate
cw_ck1g ck1g vss 3f $ wire estimate
cw_ck1gb ck1gb vss 3f $ wire estimate
cw_ck500 ck500 vss 5f $ wire estimate
cw_ck500b ck500b vss 5f $ wire estimate
cw_ck250 ck250 vss 10f $ wire estimate
cw_ck250b ck250b vss 10f $ wire estimate
.ends tx_serializer
