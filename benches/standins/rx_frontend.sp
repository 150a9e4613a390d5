* Front end stand-in: 55 ohm at 0.9 V, input pole near 450 MHz, CTLE zero near 300 MHz
.subckt rx_frontend in out tia_out ctle2 ctle1 ctle0 vdd vss
vtrip trip vss 0.9
rinput in sense 55
vsense sense trip 0
cinput in vss 6.3p
htia tia_out trip vsense -600
rzero tia_out peak 1k
czero tia_out peak 530f
rdivide peak trip 330
egain raw trip peak trip -4
rpole raw out 1k
cpole out trip 53f
.ends
