* Forwarded clock duty cycle at the slicers, smallest clock, one mismatch sample
.include $ROOT/circuits/rx_frontend.sp
.include $ROOT/benches/fixtures/rx_delay_input.sp
.include $ROOT/benches/fixtures/rx_div_input.sp

* supply and CTLE code
* Code 5 is the code at which the smallest clock was recorded at rx_clk_s2d's input (83 mV peak to peak at ss with
* low passives, lane); the real front end sets the source impedance and the shape that rx_clk_s2d sees.
vdd vdd 0 {vdd}
vcode2 ctle2 0 {vdd}
vcode1 ctle1 0 0
vcode0 ctle0 0 {vdd}

* clock at the pad
* A 1 GHz sine current: 25 mm of channel leaves little of the transmitter's harmonics. 88 uA gives 83 mV peak
* to peak at rx_clk_s2d's input at tt with no mismatch (input_swing_mv). The sine starts at its mean, so the pad
* starts from its operating point.
ipad 0 pad sin(0 88u 1g)
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad clock_out clock_tia ctle2 ctle1 ctle0 vdd 0 rx_frontend

* clock path as in the lane
xclock_s2d clock_out rx_ck rx_ckb vdd 0 rx_clk_s2d
xbuffer rx_ck rx_ckb ck_tree ckb_tree vdd 0 rx_clkbuf
xdivider ck_tree vdd 0 rx_div_input
xother_lines ck_tree ckb_tree vdd 0 rx_delay_inputs
* delay code 64, the middle of the range
vdelay6 code6 0 {vdd}
xdelay ck_tree ckb_tree code6 0 0 0 0 0 0 ck_d ckb_d vdd 0 rx_delay

* slicer and demux clock pins: even slicer and demux on ck_d, odd slicer on ckb_d
xslicer_even ck_d vdd 0 slicer_clock
xdemux ck_d vdd 0 clock_input
xslicer_odd ckb_d vdd 0 slicer_clock

* clock pins of rx_slicer: tail and four precharge devices on one swinging node
.subckt slicer_clock ck vdd vss
xtail inner ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xprecharge inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
cinner inner vss 20f
.ends slicer_clock

* clock input inverter of rx_demux
.subckt clock_input ck vdd vss
xn inner ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cinner inner vss 5f
.ends clock_input

* KLU as in the lane; with no transmitter in the deck, the lane's 1 Gohm node shunts are not needed
.options klu

.control
save vdd ck_d ckb_d clock_out
* The AC-coupled limiters settle within about 14 ns of the operating point; the measure takes the three whole periods after
* that. A 20 ps step limit moved the duty error by 0.1 % against 10 ps, in 80 % of the time.
* ck_d's first rise after 16 ns comes up to a period later, and the third period's ckb_d rises up to 600 ps after
* its ck_d, so the run lasts 21 ns (ss, -40 C, 1.71 V ended a mismatch sample before the last ckb_d rise at 20 ns).
let settled = 16e-9
let periods = 3
tran 5p 21n 0 20p
let supply = v(vdd)[0]
let half = supply / 2
meas tran swing_top max v(clock_out) from=$&settled to=21n
meas tran swing_bottom min v(clock_out) from=$&settled to=21n

* every edge in order, each later than the one before
* A measure that finds no edge leaves its vector undefined, and a let that reads an undefined vector keeps its old
* value, so each check starts at 0 and the edges of the period before are dropped first.
let worst = 0
let shortest = 1
let longest = 0
let ordered = 0
let rise_at = 0
let index = 1
let edges = 0
meas tran first_rise when v(ck_d)=$&half rise=1 td=$&settled
let ordered = first_rise gt settled
let rise_at = first_rise
while index le periods
  unlet ck_fall ckb_rise ckb_fall next_rise next_ckb_rise
  * A search that starts on an edge can find that edge again, a few ps early, so each starts 100 ps after it.
  let rise_after = rise_at + 100e-12
  meas tran ck_fall when v(ck_d)=$&half fall=1 td=$&rise_after
  meas tran ckb_rise when v(ckb_d)=$&half rise=1 td=$&rise_after
  let ckb_after = ckb_rise + 100e-12
  meas tran ckb_fall when v(ckb_d)=$&half fall=1 td=$&ckb_after
  meas tran next_rise when v(ck_d)=$&half rise=1 td=$&rise_after
  meas tran next_ckb_rise when v(ckb_d)=$&half rise=1 td=$&ckb_after
  * each part of the check from 0 on its own, since a later part that read a lost edge would keep the part before
  let first_order = 0
  let second_order = 0
  let third_order = 0
  let first_order = (ck_fall gt rise_at) * (next_rise gt ck_fall) * (ckb_rise gt rise_at) * (ckb_fall gt ckb_rise)
  let second_order = (next_ckb_rise gt ckb_fall) * ((next_rise - rise_at) gt 0.5e-9)
  let third_order = (next_ckb_rise - ckb_rise) gt 0.5e-9
  let in_order = first_order * second_order * third_order
  let ordered = ordered * in_order
  if in_order eq 1
    let ck_duty = (ck_fall - rise_at) / (next_rise - rise_at)
    let ckb_duty = (ckb_fall - ckb_rise) / (next_ckb_rise - ckb_rise)
    let interval = ckb_rise - rise_at
    if abs(ck_duty - 0.5) gt worst
      let worst = abs(ck_duty - 0.5)
    end
    if abs(ckb_duty - 0.5) gt worst
      let worst = abs(ckb_duty - 0.5)
    end
    if interval lt shortest
      let shortest = interval
    end
    if interval gt longest
      let longest = interval
    end
    let edges = edges + 1
    let rise_at = next_rise
  end
  let index = index + 1
end

* figures
let input_swing_mv = (swing_top - swing_bottom) * 1e3
let duty_error_pct = worst * 100
* the sampling interval furthest from half a period, with its sign
let sampling_interval_ps = shortest * 1e12
if (longest - 0.5e-9) gt (0.5e-9 - shortest)
  let sampling_interval_ps = longest * 1e12
end
echo "clock: $&edges periods measured after 16 ns"
echo "input_swing_mv = $&input_swing_mv"
if (edges eq periods) & (ordered eq 1)
  echo "duty_error_pct = $&duty_error_pct"
  echo "sampling_interval_ps = $&sampling_interval_ps"
else
  echo "clock: ck_d or ckb_d has too few edges, or edges out of order, so no duty cycle is printed"
end
.endc
.end
