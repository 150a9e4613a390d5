* Demux stand-in: one counter, even bits on ck falling, odd bits on ck rising
.subckt rx_demux d_even d_odd ck rst q7 q6 q5 q4 q3 q2 q1 q0 ck4 vdd vss
abridge [d_even d_odd ck rst] [de do dck drst] standin_adc
ainv dck dckb standin_inv
* divider with synchronous reset
anrst drst dnrst standin_inv
anext2 [d2b dnrst] n2 standin_and
adiv2 n2 dck null null d2 d2b standin_dff
atoggle [d2 d4] x4 standin_xor
anext4 [x4 dnrst] n4 standin_and
adiv4 n4 dck null null d4 d4b standin_dff
* shift registers
ae0 de dckb null null e3 e3b standin_dff
ae1 e3 dckb null null e2 e2b standin_dff
ae2 e2 dckb null null e1 e1b standin_dff
ae3 e1 dckb null null e0 e0b standin_dff
ao0 do dck null null o3 o3b standin_dff
ao1 o3 dck null null o2 o2b standin_dff
ao2 o2 dck null null o1 o1b standin_dff
ao3 o1 dck null null o0 o0b standin_dff
* word load 200 ps after ck4 rising, clear of the shift edges
aload1 d4 d4x standin_slow
aload2 d4x dload standin_slow
al0 e0 dload null null w0 w0b standin_dff
al1 o0 dload null null w1 w1b standin_dff
al2 e1 dload null null w2 w2b standin_dff
al3 o1 dload null null w3 w3b standin_dff
al4 e2 dload null null w4 w4b standin_dff
al5 o2 dload null null w5 w5b standin_dff
al6 e3 dload null null w6 w6b standin_dff
al7 o3 dload null null w7 w7b standin_dff
aout [w7 w6 w5 w4 w3 w2 w1 w0 d4] [q7 q6 q5 q4 q3 q2 q1 q0 ck4] standin_dac
.include digital.sp
.model standin_slow d_inverter(rise_delay=100p fall_delay=100p)
.ends
