* Transmit driver stand-in
.subckt tx_driver d pad vdd vss
bdrive source vss v = {vdd/2} * (1 + tanh(20 * (v(d) - {vdd/2})))
redge source edge 100
cedge edge vss 300f
rseries edge pad 2k
rback pad back 50
cback back vss 5p
.ends
