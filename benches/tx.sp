* Transmitter bench: clock divider, serializer and drivers
.include $ROOT/circuits/tx_clkdiv.sp
.include $ROOT/circuits/tx_serializer.sp

* launch delay of the data words after the nominal ck250 rising edge
.param launch=2n

* supplies per block group
vdiv vdd_div 0 {vdd}
vser vdd_ser 0 {vdd}
vclk vdd_clk 0 {vdd}
vhalf half 0 {vdd/2}

* 1 GHz input clock, rising at every whole ns
vck ckin 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rck ckin ck 100

* reset released at the input clock rising edge at 4 ns
vrst rstin 0 pwl(0 {vdd} 3.975n {vdd} 4.025n 0)
rrst rstin rst 1k

* clock divider, its RTL loads, and the select loads of the other 15 serializers
xdiv ck rst ck1g ck1gb ck500 ck500b ck250 ck250b ck125 vdd_div 0 tx_clkdiv
crtl250 ck250 0 20f
crtl125 ck125 0 20f
crep1g ck1g 0 105f
crep1gb ck1gb 0 105f
crep500 ck500 0 180f
crep500b ck500b 0 180f
crep250 ck250 0 360f
crep250b ck250b 0 360f

* data words: PRBS7 (b[n] = b[n-6] xor b[n-7], seeded with ones), then 0xFF, 0xFF, 0x00, 0x00
* word n starts at 5.5 ns + 4n ns + launch, 100 ps edges, d0 is sent first
vd0 d0s 0 pwl(0 0 17.45n 0 17.55n {vdd} 21.45n {vdd} 21.55n 0 25.45n 0 25.55n {vdd} 29.45n {vdd}
+ 29.55n 0 41.45n 0 41.55n {vdd} 57.45n {vdd} 57.55n 0 65.45n 0 65.55n {vdd} 77.45n {vdd} 77.55n 0)
+ td={launch}
vd1 d1s 0 pwl(0 0 17.45n 0 17.55n {vdd} 21.45n {vdd} 21.55n 0 25.45n 0 25.55n {vdd} 33.45n {vdd}
+ 33.55n 0 41.45n 0 41.55n {vdd} 53.45n {vdd} 53.55n 0 57.45n 0 57.55n {vdd} 61.45n {vdd} 61.55n 0
+ 65.45n 0 65.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
vd2 d2s 0 pwl(0 0 13.45n 0 13.55n {vdd} 33.45n {vdd} 33.55n 0 37.45n 0 37.55n {vdd} 41.45n {vdd}
+ 41.55n 0 57.45n 0 57.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
vd3 d3s 0 pwl(0 0 17.45n 0 17.55n {vdd} 21.45n {vdd} 21.55n 0 29.45n 0 29.55n {vdd} 33.45n {vdd}
+ 33.55n 0 41.45n 0 41.55n {vdd} 49.45n {vdd} 49.55n 0 53.45n 0 53.55n {vdd} 61.45n {vdd} 61.55n 0
+ 65.45n 0 65.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
vd4 d4s 0 pwl(0 0 9.45n 0 9.55n {vdd} 17.45n {vdd} 17.55n 0 21.45n 0 21.55n {vdd} 37.45n {vdd} 37.55n
+ 0 41.45n 0 41.55n {vdd} 49.45n {vdd} 49.55n 0 61.45n 0 61.55n {vdd} 77.45n {vdd} 77.55n 0)
+ td={launch}
vd5 d5s 0 pwl(0 0 9.45n 0 9.55n {vdd} 13.45n {vdd} 13.55n 0 21.45n 0 21.55n {vdd} 25.45n {vdd} 25.55n
+ 0 29.45n 0 29.55n {vdd} 41.45n {vdd} 41.55n 0 45.45n 0 45.55n {vdd} 57.45n {vdd} 57.55n 0 65.45n 0
+ 65.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
vd6 d6s 0 pwl(0 0 5.45n 0 5.55n {vdd} 9.45n {vdd} 9.55n 0 17.45n 0 17.55n {vdd} 21.45n {vdd} 21.55n 0
+ 25.45n 0 25.55n {vdd} 29.45n {vdd} 29.55n 0 33.45n 0 33.55n {vdd} 37.45n {vdd} 37.55n 0 41.45n 0
+ 41.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
vd7 d7s 0 pwl(0 0 29.45n 0 29.55n {vdd} 33.45n {vdd} 33.55n 0 53.45n 0 53.55n {vdd} 61.45n {vdd}
+ 61.55n 0 69.45n 0 69.55n {vdd} 77.45n {vdd} 77.55n 0) td={launch}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k

* data wire: serializer and driver
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck500 ck500b ck250 ck250b y vdd_ser 0 tx_serializer
xdrv y pad vdd_ser 0 tx_driver

* forwarded clock: mux with fixed inputs and driver
xmuxc vdd_clk 0 ck1g ck1gb yc vdd_clk 0 tx_mux2
xdrvc yc padc vdd_clk 0 tx_driver

* receiver stand-ins
rl pad padl 55
vl padl 0 0.9
cl pad 0 150f
rlc padc padcl 55
vlc padcl 0 0.9
clc padc 0 150f

.control
tran 5p 90n
linearize v(ck1g) v(ck250) v(pad) v(padc) v(xdrv.out) v(half) i(vl) i(vser) i(vdiv) i(vclk)
let dt = 5e-12
let vh = v(half)[0]
let npts = length(v(pad))

* first rising and falling crossings of ck1g after 60 ns and of ck250 after 61.5 ns
let i = floor(60e-9/dt)
while v(ck1g)[i+1] lt vh
  let i = i + 1
end
let tck1gr = (i + (vh - v(ck1g)[i])/(v(ck1g)[i+1] - v(ck1g)[i]))*dt
let i = floor(60.5e-9/dt)
while v(ck1g)[i+1] gt vh
  let i = i + 1
end
let tck1gf = (i + (vh - v(ck1g)[i])/(v(ck1g)[i+1] - v(ck1g)[i]))*dt
let ck1g_rise_delay = tck1gr - 60e-9
let ck1g_fall_delay = tck1gf - 60.5e-9
let i = floor(61.5e-9/dt)
while v(ck250)[i+1] lt vh
  let i = i + 1
end
let tck250 = (i + (vh - v(ck250)[i])/(v(ck250)[i+1] - v(ck250)[i]))*dt
let ck250_delay = tck250 - 61.5e-9

* clock pad delay from ck1g, mean of four rising and four falling edges, and the pad's high time
let dsum = 0
let thigh = 0
let k = 0
while k lt 8
  let tedge = 60e-9 + k*0.5e-9 + ck1g_rise_delay
  if k % 2 = 1
    let tedge = 60e-9 + k*0.5e-9 + ck1g_fall_delay
  end
  let i = floor((tedge - 50e-12)/dt)
  while (v(padc)[i] - 0.9)*(v(padc)[i+1] - 0.9) gt 0
    let i = i + 1
  end
  let tc = (i + (0.9 - v(padc)[i])/(v(padc)[i+1] - v(padc)[i]))*dt
  let dsum = dsum + tc - tedge
  let thigh = thigh + tc*(2*(k % 2) - 1)
  let k = k + 1
end
let clock_delay = dsum/8
let clock_duty = thigh/4e-9

* bits sent, PRBS7 as in the sources
let nbits = 128
let sent = vector(nbits)*0
let reg = vector(7)*0 + 1
let k = 0
while k lt nbits
  let nb = abs(reg[5] - reg[6])
  let sent[k] = nb
  let j = 6
  while j gt 0
    let reg[j] = reg[j-1]
    let j = j - 1
  end
  let reg[0] = nb
  let k = k + 1
end

* recover bits at mid-UI, and time every data edge; bit k leaves on the ck1g edge at 9 ns + k/2 ns
let errors = 0
let shifted = 0
let margin = 1
let ddsum = 0
let ddmin = 1
let ddmax = -1
let domin = 1
let domax = -1
let nedges = 0
let k = 0
while k lt nbits
  let tedge = 9e-9 + k*0.5e-9 + ck1g_rise_delay
  if k % 2 = 1
    let tedge = 9e-9 + k*0.5e-9 + ck1g_fall_delay
  end
  let is = floor((tedge + clock_delay + 0.25e-9)/dt)
  let vs = v(pad)[is] - 0.9
  let got = vs gt 0
  let errors = errors + abs(got - sent[k])
  if k gt 0
    let shifted = shifted + abs(got - sent[k-1])
  end
  let m = vs*(2*sent[k] - 1)
  if m lt margin
    let margin = m
  end
  if k gt 0
    if abs(sent[k] - sent[k-1]) gt 0.5
      let i = floor((tedge - 50e-12)/dt)
      while (v(pad)[i] - 0.9)*(v(pad)[i+1] - 0.9) gt 0
        let i = i + 1
      end
      let tc = (i + (0.9 - v(pad)[i])/(v(pad)[i+1] - v(pad)[i]))*dt
      let dd = tc - tedge
      let ddsum = ddsum + dd
      let nedges = nedges + 1
      if dd lt ddmin
        let ddmin = dd
      end
      if dd gt ddmax
        let ddmax = dd
      end
      let i = floor((tedge - 50e-12)/dt)
      while (v(xdrv.out)[i] - vh)*(v(xdrv.out)[i+1] - vh) gt 0
        let i = i + 1
      end
      let de = (i + (vh - v(xdrv.out)[i])/(v(xdrv.out)[i+1] - v(xdrv.out)[i]))*dt - tedge
      if de lt domin
        let domin = de
      end
      if de gt domax
        let domax = de
      end
    end
  end
  let k = k + 1
end
let data_delay = ddsum/nedges

* load current at the end of the 0xFF and 0x00 runs
let ihi = i(vl)[floor((81e-9 + ck1g_rise_delay + clock_delay - 0.1e-9)/dt)]
let ilo = i(vl)[floor((89e-9 + ck1g_rise_delay + clock_delay - 0.1e-9)/dt)]

* driver output edges, 20 to 80 percent, entering the 0xFF run and leaving it
let i = floor((73e-9 + ck1g_rise_delay)/dt)
while v(xdrv.out)[i+1] lt 0.4*vh
  let i = i + 1
end
let t20 = (i + (0.4*vh - v(xdrv.out)[i])/(v(xdrv.out)[i+1] - v(xdrv.out)[i]))*dt
while v(xdrv.out)[i+1] lt 1.6*vh
  let i = i + 1
end
let t80 = (i + (1.6*vh - v(xdrv.out)[i])/(v(xdrv.out)[i+1] - v(xdrv.out)[i]))*dt
let rise = t80 - t20
let i = floor((81e-9 + ck1g_rise_delay)/dt)
while v(xdrv.out)[i+1] gt 1.6*vh
  let i = i + 1
end
let t80 = (i + (1.6*vh - v(xdrv.out)[i])/(v(xdrv.out)[i+1] - v(xdrv.out)[i]))*dt
while v(xdrv.out)[i+1] gt 0.4*vh
  let i = i + 1
end
let t20 = (i + (0.4*vh - v(xdrv.out)[i])/(v(xdrv.out)[i+1] - v(xdrv.out)[i]))*dt
let fall = t20 - t80

* supply currents over twelve words of PRBS
let i0 = floor(17e-9/dt)
let i1 = floor(65e-9/dt)
let iser = -mean(i(vser)[i0,i1])
let idiv = -mean(i(vdiv)[i0,i1])
let iclk = -mean(i(vclk)[i0,i1])

* report
let bits_compared = nbits
let bit_errors = errors
let bit_errors_shifted_by_one = shifted
let eye_margin_mv = margin*1e3
let signal_current_ua = (ihi - ilo)/2*1e6
let current_high_ua = ihi*1e6
let current_low_ua = ilo*1e6
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let data_delay_ps = data_delay*1e12
let data_delay_spread_ps = (ddmax - ddmin)*1e12
let driver_edge_spread_ps = (domax - domin)*1e12
let clock_delay_ps = clock_delay*1e12
let clock_duty_pct = clock_duty*100
let data_clock_skew_ps = (data_delay - clock_delay)*1e12
let ck250_delay_ps = ck250_delay*1e12
let first_bit_ns = (9e-9 + ck1g_rise_delay + clock_delay - 4e-9)*1e9
let i_serializer_driver_ma = iser*1e3
let i_dividers_ma = idiv*1e3
let i_clock_mux_driver_ma = iclk*1e3
echo "bits_compared = $&bits_compared"
echo "bit_errors = $&bit_errors"
echo "bit_errors_shifted_by_one = $&bit_errors_shifted_by_one"
echo "eye_margin_mv = $&eye_margin_mv"
echo "signal_current_ua = $&signal_current_ua"
echo "current_high_ua = $&current_high_ua"
echo "current_low_ua = $&current_low_ua"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "data_delay_ps = $&data_delay_ps"
echo "data_delay_spread_ps = $&data_delay_spread_ps"
echo "driver_edge_spread_ps = $&driver_edge_spread_ps"
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_duty_pct = $&clock_duty_pct"
echo "data_clock_skew_ps = $&data_clock_skew_ps"
echo "ck250_delay_ps = $&ck250_delay_ps"
echo "first_bit_ns = $&first_bit_ns"
echo "i_serializer_driver_ma = $&i_serializer_driver_ma"
echo "i_dividers_ma = $&i_dividers_ma"
echo "i_clock_mux_driver_ma = $&i_clock_mux_driver_ma"
.endc
.end
