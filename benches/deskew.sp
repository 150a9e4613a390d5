* Deskew delay line: range, steps and code ramp

* supply
vdd vdd 0 {vdd}

* rx_clk_s2d output inverters (1u/2u) behind 60 ps source edges
vclock clock_source 0 pulse({vdd} 0 0.1n 60p 60p 440p 1n)
vclockb clockb_source 0 pulse(0 {vdd} 0.1n 60p 60p 440p 1n)
xs2dn ck_in clock_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2dp ck_in clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2dbn ckb_in clockb_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2dbp ckb_in clockb_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code bits, altered by the control section
vcode6 code6 0 pwl(0 0)
vcode5 code5 0 pwl(0 0)
vcode4 code4 0 pwl(0 0)
vcode3 code3 0 pwl(0 0)
vcode2 code2 0 pwl(0 0)
vcode1 code1 0 pwl(0 0)
vcode0 code0 0 pwl(0 0)

* clock buffer with the lane's load: one line, 15 input replicas and rx_div
xbuffer ck_in ckb_in ck_tree ckb_tree vdd 0 rx_clkbuf
xline ck_tree ckb_tree code6 code5 code4 code3 code2 code1 code0 ck_d ckb_d vdd 0 rx_delay
* m= on a subcircuit instance scaled a kit MOSFET's charge but not its DC current in a one-device check, so the replica carries m=15 on its devices
.include $ROOT/benches/fixtures/rx_delay_input.sp
xother_lines ck_tree ckb_tree vdd 0 rx_delay_inputs
xdivider ck_tree vdd 0 clock_input

* two slicer clocks and one demux clock on each output
xslicer_even ck_d vdd 0 slicer_clock
xslicer_even2 ck_d vdd 0 slicer_clock
xslicer_odd ckb_d vdd 0 slicer_clock
xslicer_odd2 ckb_d vdd 0 slicer_clock
xdemux ck_d vdd 0 clock_input
xdemuxb ckb_d vdd 0 clock_input


* clock pins of rx_slicer: tail and four precharge devices on one swinging node
.subckt slicer_clock ck vdd vss
xtail inner ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xprecharge inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
cinner inner vss 20f
.ends slicer_clock

* clock input inverter of rx_demux and rx_div
.subckt clock_input ck vdd vss
xn inner ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp inner ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cinner inner vss 5f
.ends clock_input

.control
save ck_tree ckb_tree ck_d ckb_d vdd
setplot const
let supply = 0
let half = 0
let failures = 0
let delay_ck = vector(128) * 0
let delay_ckb = vector(128) * 0
let duty = vector(128) * 0
let skew = vector(128) * 0
let stop = 8e-9
let code = 0
let range_ps = 0
let max_step_ps = 0
let min_step_ps = 0
let duty_min_pct = 0
let duty_max_pct = 0
let skew_max_ps = 0
let cycles = 2050
let ramp_lost_edges = 0
option bypass=1
op
let supply = v(vdd)
let half = supply / 2

* delay of both outputs at every code, second clock cycle
echo "deskew: delay at every code"
while code < 128
  let level = supply * (floor(code / 1) - 2 * floor(code / 2))
  alter @vcode0[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter @vcode1[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter @vcode2[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter @vcode3[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter @vcode4[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter @vcode5[pwl] = [ 0 $&level 1 $&level ]
  let level = supply * (floor(code / 64) - 2 * floor(code / 128))
  alter @vcode6[pwl] = [ 0 $&level 1 $&level ]
  tran 10p $&stop
  let in_rise = -1
  let in_riseb = -1
  let out_rise = -1
  let out_riseb = -1
  let out_fall = -1
  let out_fallb = -1
  meas tran in_rise when v(ck_tree)=$&half rise=2
  meas tran in_riseb when v(ckb_tree)=$&half rise=2
  meas tran out_rise when v(ck_d)=$&half rise=2
  meas tran out_riseb when v(ckb_d)=$&half rise=2
  meas tran out_fall when v(ck_d)=$&half fall=2
  meas tran out_fallb when v(ckb_d)=$&half fall=2
  if in_rise < 0 | in_riseb < 0 | out_rise < 0 | out_riseb < 0 | out_fall < 0 | out_fallb < 0
    echo "deskew: a measure failed at code $&code"
    let failures = failures + 1
  end
  let delay_ck[code] = (out_rise - in_rise) * 1e12
  let delay_ckb[code] = (out_riseb - in_riseb) * 1e12
  let duty[code] = (out_fall - out_rise) / 1e-9 * 100
  let skew[code] = (out_fallb - out_rise) * 1e12
  let shown_ck = delay_ck[code]
  let shown_ckb = delay_ckb[code]
  echo "deskew: code $&code ck_d $&shown_ck ps ckb_d $&shown_ckb ps"
  let stop = out_fallb + 1e-9
  let code = code + 1
end

* figures from the delay table
let steps_ck = delay_ck[1,127] - delay_ck[0,126]
let steps_ckb = delay_ckb[1,127] - delay_ckb[0,126]
let range_ck = delay_ck[127] - delay_ck[0]
let range_ckb = delay_ckb[127] - delay_ckb[0]
let range_ps = range_ck
if range_ckb < range_ps
  let range_ps = range_ckb
end
let max_step_ps = vecmax(steps_ck)
if vecmax(steps_ckb) > max_step_ps
  let max_step_ps = vecmax(steps_ckb)
end
let min_step_ps = vecmin(steps_ck)
if vecmin(steps_ckb) < min_step_ps
  let min_step_ps = vecmin(steps_ckb)
end
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let skew_max_ps = vecmax(abs(skew))

* code ramp 0 to 127 and back, one step per 8 ns word clock
echo "deskew: code ramp"
let step = 1
let start = 2.3e-9
let word = 8e-9
let edge = 100e-12
set list6 = ( 0 0 )
set list5 = ( 0 0 )
set list4 = ( 0 0 )
set list3 = ( 0 0 )
set list2 = ( 0 0 )
set list1 = ( 0 0 )
set list0 = ( 0 0 )
while step < 255
  let now = step
  let before = step - 1
  if step > 127
    let now = 254 - step
    let before = 255 - step
  end
  let when = start + step * word
  let after = when + edge
  let bit = 0
  while bit < 7
    let old = floor(before / 2^bit) - 2 * floor(before / 2^(bit + 1))
    let new = floor(now / 2^bit) - 2 * floor(now / 2^(bit + 1))
    if old ne new
      let old_level = old * supply
      let new_level = new * supply
      if bit = 0
        set list0 = ( $list0 $&when $&old_level $&after $&new_level )
      end
      if bit = 1
        set list1 = ( $list1 $&when $&old_level $&after $&new_level )
      end
      if bit = 2
        set list2 = ( $list2 $&when $&old_level $&after $&new_level )
      end
      if bit = 3
        set list3 = ( $list3 $&when $&old_level $&after $&new_level )
      end
      if bit = 4
        set list4 = ( $list4 $&when $&old_level $&after $&new_level )
      end
      if bit = 5
        set list5 = ( $list5 $&when $&old_level $&after $&new_level )
      end
      if bit = 6
        set list6 = ( $list6 $&when $&old_level $&after $&new_level )
      end
    end
    let bit = bit + 1
  end
  let step = step + 1
end
alter @vcode6[pwl] = [ $list6 ]
alter @vcode5[pwl] = [ $list5 ]
alter @vcode4[pwl] = [ $list4 ]
alter @vcode3[pwl] = [ $list3 ]
alter @vcode2[pwl] = [ $list2 ]
alter @vcode1[pwl] = [ $list1 ]
alter @vcode0[pwl] = [ $list0 ]

* clock stops after the ramp, then the line empties
alter @vclock[pulse] = [ $&supply 0 0.1n 60p 60p 440p 1n $&cycles ]
alter @vclockb[pulse] = [ 0 $&supply 0.1n 60p 60p 440p 1n $&cycles ]
* Loose tolerances here: the ramp counts full-swing edges and does not time them.
option reltol=1e-2 chgtol=1e-13 trtol=20
tran 100p 2060n

* rising edges in and out of the line
let samples = length(v(ck_tree))
let above = v(ck_tree) gt half
let edges_in = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5) * (samples - 1)
let above = v(ckb_tree) gt half
let edges_inb = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5) * (samples - 1)
let above = v(ck_d) gt half
let edges_out = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5) * (samples - 1)
let above = v(ckb_d) gt half
let edges_outb = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5) * (samples - 1)
echo "deskew: ramp edges in $&edges_in and $&edges_inb, out $&edges_out and $&edges_outb"
let ramp_lost_edges = abs(edges_in - edges_out) + abs(edges_inb - edges_outb)
let last_in = -1
let last_out = -1
meas tran last_in when v(ck_tree)=$&half rise=last
meas tran last_out when v(ck_d)=$&half rise=last
let ramp_delay = (last_out - last_in) * 1e12
let alone_delay = delay_ck[0]
echo "deskew: delay after the ramp $&ramp_delay ps, code 0 alone $&alone_delay ps"
if edges_in < cycles - 1
  echo "deskew: the ramp clock did not run"
  let failures = failures + 1
end

* figures
if failures = 0
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "ramp_lost_edges = $&ramp_lost_edges"
  echo "duty_min_pct = $&duty_min_pct"
  echo "duty_max_pct = $&duty_max_pct"
  echo "skew_max_ps = $&skew_max_ps"
else
  echo "deskew: $&failures failed checks, no figures"
end
.endc
.end
