* Drawn front end: CTLE boost at the lowest and highest code
.include $ROOT/circuits/rx_s2d.sp
.param bit2=0 bit1=0 bit0=0

* supplies and code
vdd vdd 0 {vdd}
vcode2 ctle2 0 {bit2*vdd}
vcode1 ctle1 0 {bit1*vdd}
vcode0 ctle0 0 {bit0*vdd}

* transmitter stand-in: mid-rail source behind the 2 kohm series resistor
vtx source 0 dc {vdd/2} ac 1
xseries source in 0 sky130_fd_pr__res_high_po_0p35 l=1.05

* rx_frontend alone, loaded by rx_s2d in data mode
xfront in out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend
xload out 0 vdd 0 0 0 0 outp outn vdd 0 rx_s2d

.control
* lowest code
ac dec 20 1e4 1e10
let gain_db = db(mag(v(out)/v(tia_out)))
let boost_low_db = gain_db[100] - gain_db[0]
echo "boost_low_db = $&boost_low_db"

* highest code
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
ac dec 20 1e4 1e10
let gain_db = db(mag(v(out)/v(tia_out)))
let boost_high_db = gain_db[100] - gain_db[0]
echo "boost_high_db = $&boost_high_db"
.endc
.end
