* Deskew delay line: code ramp in steady state

.options klu

* supply
vdd vdd 0 {vdd}

* clock sources with 60 ps edges; the control section sets the number of cycles
vclock clock_source 0 pulse(0 {vdd} 0.1n 60p 60p 440p 1n 1000)
vclockb clockb_source 0 pulse({vdd} 0 0.1n 60p 60p 440p 1n 1000)

* last two stages of rx_clk_s2d, its sizes
xs2da2n s2d_a2 clock_source 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xa2n
xs2da2p s2d_a2 clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xa2p
xs2da3n ck_in s2d_a2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xa3n
xs2da3p ck_in s2d_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xa3p
xs2db1n s2d_b1 clockb_source 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xb1n
xs2db1p s2d_b1 clockb_source vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xb1p
xs2db2n ckb_in s2d_b1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xb2n
xs2db2p ckb_in s2d_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as xb2p
xs2dxan s2d_b1 s2d_a2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xxan
xs2dxap s2d_b1 s2d_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xxap
xs2dxbn s2d_a2 s2d_b1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xxbn
xs2dxbp s2d_a2 s2d_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xxbp
cs2d_ck ck_in 0 5f $ wire estimate of rx_clk_s2d
cs2d_ckb ckb_in 0 5f $ wire estimate of rx_clk_s2d

* code bits from logic output inverters, levels set by the control section
vcode6 code6_source 0 pwl(0 {vdd})
vcode5 code5_source 0 pwl(0 {vdd})
vcode4 code4_source 0 pwl(0 {vdd})
vcode3 code3_source 0 pwl(0 {vdd})
vcode2 code2_source 0 pwl(0 {vdd})
vcode1 code1_source 0 pwl(0 {vdd})
* Bit 0 changes at every step: one alter list for all of them would be too long (ngspice kept 998 of 1018
* numbers), so the way down has its own source in series
vcode0 code0_source code0_down pwl(0 {vdd})
vcode0down code0_down 0 pwl(0 0)
xcode6 code6_source code6 vdd 0 code_driver
xcode5 code5_source code5 vdd 0 code_driver
xcode4 code4_source code4 vdd 0 code_driver
xcode3 code3_source code3 vdd 0 code_driver
xcode2 code2_source code2 vdd 0 code_driver
xcode1 code1_source code1 vdd 0 code_driver
xcode0 code0_source code0 vdd 0 code_driver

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


* output inverter of a logic register
.subckt code_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ small register output
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small register output
cwire out vss 10f $ wire to the line
.ends code_driver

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

* operating point with the clock low: at ff and -40 C, gmin stepping alone settled the cross-coupled
* pairs half-way, and ckb_d then rose before its first input edge
.nodeset v(s2d_a2)={vdd} v(ck_in)=0 v(s2d_b1)=0 v(ckb_in)={vdd}
.nodeset v(ck_tree)=0 v(ckb_tree)={vdd} v(ck_d)=0 v(ckb_d)={vdd}
.nodeset v(xline.a1)={vdd} v(xline.a2)=0 v(xline.a3)={vdd} v(xline.a4)=0 v(xline.a5)={vdd} v(xline.a6)=0 v(xline.a7)={vdd} v(xline.a8)=0 v(xline.a9)={vdd} v(xline.a10)=0 v(xline.a11)={vdd} v(xline.a12)=0 v(xline.a13)={vdd} v(xline.a14)=0 v(xline.a15)={vdd} v(xline.a16)=0
.nodeset v(xline.b1)=0 v(xline.b2)={vdd} v(xline.b3)=0 v(xline.b4)={vdd} v(xline.b5)=0 v(xline.b6)={vdd} v(xline.b7)=0 v(xline.b8)={vdd} v(xline.b9)=0 v(xline.b10)={vdd} v(xline.b11)=0 v(xline.b12)={vdd} v(xline.b13)=0 v(xline.b14)={vdd} v(xline.b15)=0 v(xline.b16)={vdd}

.control
save ck_tree ckb_tree ck_d ckb_d code6 code5 code4 code3 code2 code1 code0 vdd
set wr_singlescale
set wr_vecnames
option numdgt=12
option bypass=1
* made in the const plot so that they outlive each analysis
let supply = 0
let half = 0
let longest = 0
let phase = 0
let word = 0
let start = 0
let top = 127
let first_read = 1e-9
let margin = 0.15e-9
let down = 1e-9
let edge = 100e-12
op
let supply = v(vdd)
let half = supply / 2

* probe: code 127 held from a cold start, for the longest delay and the clock phase
* The sources feed inverting drivers, so a source is low when its code bit is high.
echo "deskew: probe at code 127"
alter @vcode6[pwl] = [ 0 0 ]
alter @vcode5[pwl] = [ 0 0 ]
alter @vcode4[pwl] = [ 0 0 ]
alter @vcode3[pwl] = [ 0 0 ]
alter @vcode2[pwl] = [ 0 0 ]
alter @vcode1[pwl] = [ 0 0 ]
alter @vcode0[pwl] = [ 0 0 ]
tran 10p 9n 0 10p
meas tran probe_in when v(ck_tree)=$&half rise=5
meas tran probe_out when v(ck_d)=$&half rise=5
meas tran probe_inb when v(ckb_tree)=$&half rise=5
meas tran probe_outb when v(ckb_d)=$&half rise=5
let longest = probe_out - probe_in
if probe_outb - probe_inb > longest
  let longest = probe_outb - probe_inb
end
let phase = probe_in - floor(probe_in / 1e-9) * 1e-9

* step interval: one phase enters first_read after a step and the other half a period later, and both
* leave margin before the next step; a multiple of half a period keeps that at every step. The
* lines take about 0.8 ns to settle after a carry (tt), so the edges half a period after a step
* are not read, and first_read is a whole period.
let word = 0.5e-9 * (0 - floor((0 - first_read - 0.5e-9 - longest - margin) / 0.5e-9))
* code 0 held for a word and two periods after the cold start
let start = phase + word + 2e-9
let longest_ps = longest * 1e12
let word_ns = word * 1e9
echo "deskew: longest delay $&longest_ps ps, one step every $&word_ns ns up, every 1 ns down"

* code ramp 0 up to 127 at one step a word, then down to 0 at one step a clock period
let steps = 2 * top
let step = 1
set list6 = ( 0 $&supply )
set list5 = ( 0 $&supply )
set list4 = ( 0 $&supply )
set list3 = ( 0 $&supply )
set list2 = ( 0 $&supply )
set list1 = ( 0 $&supply )
set list0 = ( 0 $&supply )
set list0down = ( 0 0 )
while step <= steps
  if step <= top
    let now = step
    let before = step - 1
    let when = start + (step - 1) * word
  else
    let now = steps - step
    let before = now + 1
    let when = start + top * word + (step - top - 1) * down
  end
  let after = when + edge
  let bit = 0
  while bit < 7
    let old = floor(before / 2^bit) - 2 * floor(before / 2^(bit + 1))
    let new = floor(now / 2^bit) - 2 * floor(now / 2^(bit + 1))
    if old ne new
      let old_level = (1 - old) * supply
      let new_level = (1 - new) * supply
      if bit = 0
        if step <= top
          set list0 = ( $list0 $&when $&old_level $&after $&new_level )
        else
          set list0down = ( $list0down $&when $&old_level $&after $&new_level )
        end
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
alter @vcode0down[pwl] = [ $list0down ]

* code 0 held a word and a period after the last step, then the clock stops and the line empties
let last_step = start + top * word + (top - 1) * down
let cycles = floor((last_step + word + 1e-9) / 1e-9)
let stop = cycles * 1e-9 + longest + 1e-9
alter @vclock[pulse] = [ 0 $&supply 0.1e-9 60e-12 60e-12 440e-12 1e-9 $&cycles ]
alter @vclockb[pulse] = [ $&supply 0 0.1e-9 60e-12 60e-12 440e-12 1e-9 $&cycles ]
echo "deskew: transient to $&stop s, $&cycles clock cycles"
tran 10p $&stop 0 10p
rusage time

* edges and code for the measurement script
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half)
let code = code + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half)
let supply_wave = v(vdd)
wrdata deskew_waves.txt ck_tree ckb_tree ck_d ckb_d code supply_wave
echo "deskew: waves written"

* figures
shell $ROOT/.venv/bin/python $ROOT/benches/deskew_figures.py
.endc
.end
