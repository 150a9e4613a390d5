* Receiver return loss against 50 ohm
.include $ROOT/circuits/rx_frontend.sp

* supplies and code
vdd vdd 0 {vdd}
vcode2 ctle2 0 0
vcode1 ctle1 0 0
vcode0 ctle0 0 0

* 50 ohm port, DC blocked so the receiver keeps its own bias
vport source 0 dc 0 ac 1
rport source port 50
cblock port pad 1u

* pad: channel share of the 150 fF, io_esd and the front end
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend
xload out 0 vdd 0 0 0 0 outp outn vdd 0 rx_s2d

.control
ac dec 50 1e6 4e9
let s11 = 2*v(pad)/v(source) - 1
let s11_db = db(s11)
meas ac return_loss_db max s11_db from=1e6 to=250e6
let zin = 50*(1+s11)/(1-s11)
let rin_ohm = real(zin[0])
echo "rin_ohm = $&rin_ohm"
let zt = mag(v(tia_out)*50/(v(source)-v(port)))
let zt_dc = zt[0]
meas ac bandwidth_hz when zt=zt_dc/sqrt(2) fall=1
let bandwidth_mhz = bandwidth_hz/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"

* loss at 1 GHz and peaking above DC
meas ac zt_1g find zt at=1e9
meas ac zt_peak max zt
let tia_loss_db = db(zt_dc/zt_1g)
let tia_peaking_db = db(zt_peak/zt_dc)
echo "tia_loss_db = $&tia_loss_db"
echo "tia_peaking_db = $&tia_peaking_db"
.endc
.end
