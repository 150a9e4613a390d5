* ESD stand-in
.subckt io_esd pad vdd vss
cesd pad vss 50f
.ends
