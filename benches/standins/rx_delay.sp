* Delay line stand-in: a fixed delay, code ignored
.subckt rx_delay ck ckb code6 code5 code4 code3 code2 code1 code0 ck_d ckb_d vdd vss
ein source vss ck vss 2
rsource source line 50
tline line vss far vss z0=50 td={standin_delay}
rload far vss 50
eout ck_d vss far vss 1
einb sourceb vss ckb vss 2
rsourceb sourceb lineb 50
tlineb lineb vss farb vss z0=50 td={standin_delay}
rloadb farb vss 50
eoutb ckb_d vss farb vss 1
.ends
.param standin_delay=434p
