* First stage figures: feedback resistance, gain, input capacitance, core pole and noise
.include $ROOT/circuits/rx_frontend.sp

* supplies and code
vdd vdd 0 {vdd}
vcode2 ctle2 0 0
vcode1 ctle1 0 0
vcode0 ctle0 0 0

* current drive into the pad, the front end loaded by rx_s2d
iin 0 pad dc 0 ac 1
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend
xload out 0 vdd 0 0 0 0 outp outn vdd 0 rx_s2d

* copy without pad or ESD, so its input current is the gate's
idirect 0 direct_in dc 0 ac 1
xdirect_front direct_in direct_out direct_tia ctle2 ctle1 ctle0 vdd 0 rx_frontend
xdirect_load direct_out 0 vdd 0 0 0 0 direct_outp direct_outn vdd 0 rx_s2d

* copy with its input held, driven at rx_tia's output, for the core's pole with its real load
cheld held_in 0 1
xheld_front held_in held_out held_tia ctle2 ctle1 ctle0 vdd 0 rx_frontend
xheld_load held_out 0 vdd 0 0 0 0 held_outp held_outn vdd 0 rx_s2d
iheld 0 held_tia dc 0 ac 1

.control
ac dec 50 1e6 2e10

* feedback resistance, gain and input resistance at the gate at 1 MHz; all of the input current flows through RF
let gate = v(xdirect_front.xtia.gate)
let rf_all = real(gate - v(direct_tia))
let rf_ohm = rf_all[0]
let gain_all = -real(v(direct_tia)/gate)
let gate_gain = gain_all[0]
let rin_all = real(gate)
let gate_rin_ohm = rin_all[0]
echo "rf_ohm = $&rf_ohm"
echo "gate_gain = $&gate_gain"
echo "gate_rin_ohm = $&gate_rin_ohm"

* capacitance at rx_tia's gate at 100 MHz, its Miller share included
let susceptance = imag(1/gate)
meas ac gate_susceptance find susceptance at=100e6
let input_capacitance_pf = gate_susceptance/(2*pi*100e6)*1e12
echo "input_capacitance_pf = $&input_capacitance_pf"

* core pole with the gate held
let held = mag(v(held_tia))
let held_dc = held[0]
meas ac core_pole_hz when held=held_dc/sqrt(2) fall=1
let core_pole_mhz = core_pole_hz/1e6
echo "core_pole_mhz = $&core_pole_mhz"

* input-referred noise current with the pad's capacitance
noise v(tia_out) iin dec 50 1e6 1e9
setplot noise1
* the sweep holds 50 points a decade from 1 MHz, so points 100 and 150 are 100 MHz and 1 GHz
let density = inoise_spectrum*1e12
let noise_100m_pa = density[100]
let noise_1g_pa = density[150]
echo "noise_100m_pa = $&noise_100m_pa"
echo "noise_1g_pa = $&noise_1g_pa"
setplot noise2
let noise_total_na = inoise_total*1e9
echo "noise_total_na = $&noise_total_na"
.endc
.end
