* Slicer offset before and after the trim search, one mismatch sample

* supply
vdd vdd 0 {vdd}

* rx_s2d in calibration: its input switch open, its gate on the replica trip point
vcal cal 0 {vdd}
vin in_source 0 {vdd/2}
rin in_source in 1k $ the CTLE output, cut off by the open switch
xs2d in cal outp outn vdd 0 rx_s2d

* slicer inputs: rx_s2d's outputs plus a search voltage in series, so the slicers still load rx_s2d
eeven_p even_p outp search_even 0 0.5
eeven_n even_n outn search_even 0 -0.5
eodd_p odd_p outp search_odd 0 0.5
eodd_n odd_n outn search_odd 0 -0.5

* clocks through rx_delay's output stage sizes, even on ck and odd on ckb
vclock clock_source 0 pulse(0 {vdd} 0.09n 50p 50p 450p 1n)
vclockb clockb_source 0 pulse({vdd} 0 0.09n 50p 50p 450p 1n)
rclock clock_source clock_a 100
rclockb clockb_source clockb_a 100
xinv1n clock_b clock_a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1p clock_b clock_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinv2n ck clock_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2p ck clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xinvb1n clockb_b clockb_a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvb1p clockb_b clockb_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvb2n ckb clockb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvb2p ckb clockb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* trims, set by the control section
vtrim_even5 te5 0 {vdd}
vtrim_even4 te4 0 0
vtrim_even3 te3 0 0
vtrim_even2 te2 0 0
vtrim_even1 te1 0 0
vtrim_even0 te0 0 0
vtrim_odd5 to5 0 {vdd}
vtrim_odd4 to4 0 0
vtrim_odd3 to3 0 0
vtrim_odd2 to2 0 0
vtrim_odd1 to1 0 0
vtrim_odd0 to0 0 0

* the two slicers, each with the demux data input as its load
xslicer_even even_p even_n ck te5 te4 te3 te2 te1 te0 q_even qb_even vdd 0 rx_slicer
xslicer_odd odd_p odd_n ckb to5 to4 to3 to2 to1 to0 q_odd qb_odd vdd 0 rx_slicer
xload_even q_even vdd 0 demux_data
xload_odd q_odd vdd 0 demux_data

* search integrators: each decision moves the input against itself by 8 steps for 40 ns, then by one step,
* once the operating point is past. The chain remembers its last decision, so the decisions then go round a
* band of a few mV; the threshold is the middle of the band that the search spans
vsearching searching 0 0
bsearch_even search_even 0 i = v(searching) * (8 - 7 * u(time - 40n)) * 1e-12 / ({vdd} / 2 * 1e-9) * (v(q_even) - {vdd} / 2) * u(time - 0.05n)
csearch_even search_even 0 1p
rsearch_even search_even 0 1e9
bsearch_odd search_odd 0 i = v(searching) * (8 - 7 * u(time - 40n)) * 1e-12 / ({vdd} / 2 * 1e-9) * (v(q_odd) - {vdd} / 2) * u(time - 0.05n)
csearch_odd search_odd 0 1p
rsearch_odd search_odd 0 1e9

* data input of rx_demux, as the block simulations load the slicer
.include $ROOT/benches/fixtures/demux_data_input.sp

.control
save vdd q_even q_odd search_even search_odd
* made in the const plot so that they outlive each analysis
let supply = 0
let code_even = 0
let code_odd = 0
let trial_even = 0
let trial_odd = 0
let ones_even = 0
let ones_odd = 0
let raw_even = 0
let raw_odd = 0
let best_even = 0
let best_odd = 0
let distance_even = 0
let distance_odd = 0
let bit = 0
let settle = 16e-9
let decisions = 64
let stop = 0
let level_even = 0
let level_odd = 0
let index = 0
let window = 0
let unsettled = 0
let band = 0
let trimmed_even = 0
let trimmed_odd = 0
let middle_even = 0
let middle_odd = 0
op
let supply = v(vdd)

* Eleven windows: the raw offset at code 32; six successive-approximation trials from bit 5 down, where a trial
* bit stays while the ones are under half of 64 decisions, as the logic runs it; the result and the codes either
* side, for the step between 31 and 32, where the nearest to half wins and the result on a tie; and the offset at
* the trained codes. The offsets are searched at 4 mV a decision for 40 ns, then 0.5 mV.
let window = 0
while window lt 11
  if window eq 0
    let trial_even = 32
    let trial_odd = 32
  end
  if (window ge 1) & (window le 6)
    let bit = 6 - window
    let trial_even = code_even + 2^bit
    let trial_odd = code_odd + 2^bit
  end
  if window eq 7
    let trial_even = code_even
    let trial_odd = code_odd
  end
  if window eq 8
    let trial_even = code_even - 1 + (code_even eq 0)
    let trial_odd = code_odd - 1 + (code_odd eq 0)
  end
  if window eq 9
    let trial_even = code_even + 1 - (code_even eq 63)
    let trial_odd = code_odd + 1 - (code_odd eq 63)
  end
  if window eq 10
    let trial_even = best_even
    let trial_odd = best_odd
  end
  let index = 0
  while index lt 6
    let level_even = supply * (floor(trial_even / 2^index) - 2 * floor(trial_even / 2^(index + 1)))
    let level_odd = supply * (floor(trial_odd / 2^index) - 2 * floor(trial_odd / 2^(index + 1)))
    alter vtrim_even$&index dc = $&level_even
    alter vtrim_odd$&index dc = $&level_odd
    let index = index + 1
  end

  if (window eq 0) | (window eq 10)
    * offset search: the middle of the band that the search spans in its last 40 ns
    echo "offset: search at codes $&trial_even and $&trial_odd"
    alter vsearching dc = 0.5e-3
    tran 5p 88n 0 15p
    meas tran even_top max v(search_even) from=48n to=88n
    meas tran even_bottom min v(search_even) from=48n to=88n
    meas tran odd_top max v(search_odd) from=48n to=88n
    meas tran odd_bottom min v(search_odd) from=48n to=88n
    meas tran even_high avg v(q_even) from=48n to=88n
    meas tran odd_high avg v(q_odd) from=48n to=88n
    let middle_even = (even_top + even_bottom) / 2
    let middle_odd = (odd_top + odd_bottom) / 2
    if (even_top - even_bottom - 0.5e-3) gt band
      let band = even_top - even_bottom - 0.5e-3
    end
    if (odd_top - odd_bottom - 0.5e-3) gt band
      let band = odd_top - odd_bottom - 0.5e-3
    end
    * a search whose decisions never changed in its window has not reached the threshold
    let unsettled = unsettled + (even_high lt (0.1 * supply)) + (even_high gt (0.9 * supply))
    let unsettled = unsettled + (odd_high lt (0.1 * supply)) + (odd_high gt (0.9 * supply))
    if window eq 0
      let raw_even = middle_even
      let raw_odd = middle_odd
    else
      let trimmed_even = middle_even
      let trimmed_odd = middle_odd
    end
  else
    * decisions at a trial code, the search voltage at zero
    alter vsearching dc = 0
    let stop = settle + decisions * 1e-9
    tran 5p $&stop 0 15p
    * q holds each decision for a whole period, so its mean over the window counts the ones
    meas tran high_even avg v(q_even) from=$&settle to=$&stop
    meas tran high_odd avg v(q_odd) from=$&settle to=$&stop
    let ones_even = floor(decisions * high_even / supply + 0.5)
    let ones_odd = floor(decisions * high_odd / supply + 0.5)
    echo "offset: window $&window codes $&trial_even $&trial_odd ones $&ones_even $&ones_odd"
    if window le 6
      if ones_even lt decisions / 2
        let code_even = trial_even
      end
      if ones_odd lt decisions / 2
        let code_odd = trial_odd
      end
    else
      if (window eq 7) | (abs(ones_even - decisions / 2) lt distance_even)
        let best_even = trial_even
        let distance_even = abs(ones_even - decisions / 2)
      end
      if (window eq 7) | (abs(ones_odd - decisions / 2) lt distance_odd)
        let best_odd = trial_odd
        let distance_odd = abs(ones_odd - decisions / 2)
      end
    end
  end
  let window = window + 1
end
echo "offset: trained codes $&best_even and $&best_odd"

* figures
let raw_mv = raw_even * 1e3
let raw_odd_mv = raw_odd * 1e3
let trimmed_even_mv = trimmed_even * 1e3
let trimmed_odd_mv = trimmed_odd * 1e3
let band_mv = band * 1e3
let trimmed_mv = abs(trimmed_even_mv)
if (abs(trimmed_odd_mv)) gt trimmed_mv
  let trimmed_mv = abs(trimmed_odd_mv)
end
let flagged = 0
let flagged = ((best_even eq 0) | (best_even eq 63)) & (distance_even gt 16)
let flagged = flagged + (((best_odd eq 0) | (best_odd eq 63)) & (distance_odd gt 16))
echo "trim_even_code = $&best_even"
echo "trim_odd_code = $&best_odd"
echo "flagged_slicers = $&flagged"
* an unsettled search found no threshold, so no offset is printed
if unsettled eq 0
  echo "raw_mv = $&raw_mv"
  echo "raw_odd_mv = $&raw_odd_mv"
  echo "trimmed_even_mv = $&trimmed_even_mv"
  echo "trimmed_odd_mv = $&trimmed_odd_mv"
  echo "trimmed_mv = $&trimmed_mv"
  echo "band_mv = $&band_mv"
else
  echo "offset: $&unsettled searches did not settle, so no offset is printed"
end
.endc
.end
