* Transmit word clock against byte clock: ck125 after ck250 at the RTL's pins
.include $ROOT/circuits/tx_clkdiv.sp

* supply and mid-rail reference
vdiv vdd_div 0 {vdd}
vhalf half 0 {vdd/2}

* 1 GHz input clock, rising at every whole ns
vck ckin 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rck ckin ck 100

* reset released at the input clock rising edge at 4 ns
vrst rstin 0 pwl(0 {vdd} 3.975n {vdd} 4.025n 0)
rrst rstin rst 1k

* clock divider with the loads of benches/tx.sp: RTL pins and the other 15 serializers' selects
xdiv ck rst ck1g ck1gb ck500 ck500b ck250 ck250b ck125 vdd_div 0 tx_clkdiv
crtl250 ck250 0 20f
crtl125 ck125 0 20f
crep1g ck1g 0 105f
crep1gb ck1gb 0 105f
crep500 ck500 0 180f
crep500b ck500b 0 180f
crep250 ck250 0 360f
crep250b ck250b 0 360f

.control
tran 5p 50n
let vh = v(half)[0]

* ck125 toggles on every ck250 rising edge: its rise k follows ck250 rise 2k-1, its fall k ck250 rise 2k
meas tran ck125_rise_lag trig v(ck250) val=$&vh rise=7 targ v(ck125) val=$&vh rise=4
meas tran ck125_fall_lag trig v(ck250) val=$&vh rise=8 targ v(ck125) val=$&vh fall=4
meas tran ck250_period trig v(ck250) val=$&vh rise=7 targ v(ck250) val=$&vh rise=8

* report
let ck125_rise_lag_ps = ck125_rise_lag*1e12
let ck125_fall_lag_ps = ck125_fall_lag*1e12
let ck250_period_ps = ck250_period*1e12
echo "ck125_rise_lag_ps = $&ck125_rise_lag_ps"
echo "ck125_fall_lag_ps = $&ck125_fall_lag_ps"
echo "ck250_period_ps = $&ck250_period_ps"
.endc
.end
