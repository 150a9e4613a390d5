* Single-to-differential stand-in
.subckt rx_s2d in cal coarse4 coarse3 coarse2 coarse1 coarse0 outp outn vdd vss
vtrip trip vss 0.9
eplus rawp trip in trip 1.5
eminus rawn trip in trip -1.5
rp rawp outp 1k
cp outp vss 30f
rn rawn outn 1k
cn outn vss 30f
.ends
