* Slicer offset on the mission path before and after the coarse and fine trim searches, one mismatch sample
.include $ROOT/circuits/rx_frontend.sp

* supply and CTLE code
* The code is the one the model trains at tt; calibration runs at the code the lane uses.
vdd vdd 0 {vdd}
vcode2 ctle2 0 0
vcode1 ctle1 0 {vdd}
vcode0 ctle0 0 {vdd}

* front end with no pad current, under mismatch as the rest
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad ctle_out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend

* rx_s2d in calibration on the low-passed CTLE output, its coarse trim set by the control section
vcal cal 0 {vdd}
vcoarse4 c4 0 {vdd}
vcoarse3 c3 0 0
vcoarse2 c2 0 0
vcoarse1 c1 0 0
vcoarse0 c0 0 0
xs2d ctle_out cal c4 c3 c2 c1 c0 outp outn vdd 0 rx_s2d

* slicer inputs: rx_s2d's outputs crossed as in the lane, plus a search voltage in series, so the slicers
* still load rx_s2d
eeven_p even_p outn search_even 0 0.5
eeven_n even_n outp search_even 0 -0.5
eodd_p odd_p outn search_odd 0 0.5
eodd_n odd_n outp search_odd 0 -0.5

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

* search integrators: each decision moves the input against itself by 32 steps for 20 ns, by 8 for 10 ns, then
* by one step, once the operating point is past. The chain remembers its last decision, so the decisions then go
* round a band of a few mV; the threshold is the middle of the band that the search spans
vsearching searching 0 0
bsearch_even search_even 0 i = v(searching) * (32 - 24 * u(time - 20n) - 7 * u(time - 30n)) * 1e-12 / ({vdd} / 2 * 1e-9) * (v(q_even) - {vdd} / 2) * u(time - 0.05n)
csearch_even search_even 0 1p
rsearch_even search_even 0 1e9
bsearch_odd search_odd 0 i = v(searching) * (32 - 24 * u(time - 20n) - 7 * u(time - 30n)) * 1e-12 / ({vdd} / 2 * 1e-9) * (v(q_odd) - {vdd} / 2) * u(time - 0.05n)
csearch_odd search_odd 0 1p
rsearch_odd search_odd 0 1e9

* data input of rx_demux, as the block simulations load the slicer
.include $ROOT/benches/fixtures/demux_data_input.sp

* solver
* KLU solves the same matrix as the default sparse solver, about a tenth faster here; over the 30 mismatch samples
* it printed every figure of the deck to the last digit as before.
.options klu

.control
save vdd q_even q_odd search_even search_odd
* made in the const plot so that they outlive each analysis
let supply = 0
let coarse = 16
let coarse_even = 0
let coarse_odd = 0
let coarse_trial = 16
let code_even = 0
let code_odd = 0
let trial_even = 32
let trial_odd = 32
let ones_even = 0
let ones_odd = 0
let raw_even = 0
let raw_odd = 0
let best_even = 0
let best_odd = 0
let distance_even = 0
let distance_odd = 0
let bit = 0
let settle = 12e-9
let decisions = 8
let coarse_settle = 4e-9
let coarse_decisions = 8
let first_decisions = 2
let agree = 0
let count = 0
let start = 0
let key = 0
let found = 0
let probe = 0
let stored = 0
let stored_key = vector(20)
let stored_even = vector(20)
let stored_odd = vector(20)
let stop = 0
let level = 0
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

* Twenty-one windows: the raw offset at coarse 16 and fine 32; two searches of the coarse code from bit 4 down,
* five trials on the even slicer's decisions and five on the odd's, where a trial bit stays while that slicer's ones
* are under half of 8 decisions after 4 ns, as the logic runs them, and the coarse code is their midpoint; six fine
* trials from bit 5 down on 8 decisions after 12 ns; the result and the fine codes either side, where the nearest to
* half wins and the result on a tie; and the offset at the trained codes with rx_s2d back on the CTLE output, the
* mission path. The offsets are searched at 16 mV a decision for 20 ns, 4 mV for 10 ns, then 0.5 mV. The bench is
* noiseless, so a trial needs fewer decisions than the logic counts (64), and a 30 ps step limit moved the raw
* offset by 0.24 mV against 15 ps, in 60 % of the time. A fine trial waits for the kickback's share of the threshold
* to build up: after 8 ns, two of six samples trained one code off, and the decisions of the same transients from
* 11 ns would have trained one of the 30 mismatch samples a code apart.
* A trial at codes that an earlier trial of its kind ran takes that trial's decisions, and a trial whose first two
* decisions agree on both slicers stops there (both below). Shorter searches (16 mV for 14 ns, 4 mV for 7 ns, the
* band from 31 to 51 ns) moved the offsets by up to 1.8 mV over the 30 mismatch samples, since the band that a
* search goes round depends on its path, so the searches keep their length.
while window lt 21
  if (window ge 1) & (window le 5)
    let coarse_trial = coarse_even + 2^(5 - window)
  end
  if (window ge 6) & (window le 10)
    let coarse_trial = coarse_odd + 2^(10 - window)
  end
  if window eq 11
    let coarse = floor((coarse_even + coarse_odd + 1) / 2)
    let coarse_trial = coarse
  end
  if (window ge 11) & (window le 16)
    let bit = 16 - window
    let trial_even = code_even + 2^bit
    let trial_odd = code_odd + 2^bit
  end
  if window eq 17
    let trial_even = code_even
    let trial_odd = code_odd
  end
  if window eq 18
    let trial_even = code_even - 1 + (code_even eq 0)
    let trial_odd = code_odd - 1 + (code_odd eq 0)
  end
  if window eq 19
    let trial_even = code_even + 1 - (code_even eq 63)
    let trial_odd = code_odd + 1 - (code_odd eq 63)
  end
  if window eq 20
    let trial_even = best_even
    let trial_odd = best_odd
    alter vcal dc = 0
  end
  let index = 0
  while index lt 6
    let level_even = supply * (floor(trial_even / 2^index) - 2 * floor(trial_even / 2^(index + 1)))
    let level_odd = supply * (floor(trial_odd / 2^index) - 2 * floor(trial_odd / 2^(index + 1)))
    alter vtrim_even$&index dc = $&level_even
    alter vtrim_odd$&index dc = $&level_odd
    if index lt 5
      let level = supply * (floor(coarse_trial / 2^index) - 2 * floor(coarse_trial / 2^(index + 1)))
      alter vcoarse$&index dc = $&level
    end
    let index = index + 1
  end

  if (window eq 0) | (window eq 20)
    * offset search: the middle of the band that the search spans in its last 20 ns
    echo "offset: search at coarse $&coarse_trial, fine $&trial_even and $&trial_odd"
    alter vsearching dc = 0.5e-3
    tran 5p 60n 0 30p
    meas tran even_top max v(search_even) from=40n to=60n
    meas tran even_bottom min v(search_even) from=40n to=60n
    meas tran odd_top max v(search_odd) from=40n to=60n
    meas tran odd_bottom min v(search_odd) from=40n to=60n
    meas tran even_high avg v(q_even) from=40n to=60n
    meas tran odd_high avg v(q_odd) from=40n to=60n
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
    if window le 10
      let start = coarse_settle
      let count = coarse_decisions
    else
      let start = settle
      let count = decisions
    end
    * earlier trial at the same codes
    * Each window starts from the operating point at its codes, so a trial at codes already simulated would repeat
    * that transient to the last digit; its decisions are taken from the table instead. A coarse trial and a fine
    * trial at the same codes settle for different times, so the key keeps them apart.
    let key = (window ge 11) * 1e6 + coarse_trial * 4096 + trial_even * 64 + trial_odd
    let found = -1
    let probe = 0
    while probe lt stored
      if stored_key[probe] eq key
        let found = probe
      end
      let probe = probe + 1
    end
    if found ge 0
      let ones_even = stored_even[found]
      let ones_odd = stored_odd[found]
    else
      * first decisions, then all where they differ
      * The bench is noiseless, so once the threshold has settled a slicer decides the same at every edge; two
      * decisions that agree stand for all of them. Only a slicer balanced at its code decides both ways, and its
      * trial runs again to count all. Over the 30 mismatch samples, every trial whose first two decisions agreed had
      * all 8 the same, so every code and figure came out as with 8 decisions in every trial.
      alter vsearching dc = 0
      let stop = start + first_decisions * 1e-9
      tran 5p $&stop 0 30p
      * q holds each decision for a whole period, so its mean over the window counts the ones
      meas tran high_even avg v(q_even) from=$&start to=$&stop
      meas tran high_odd avg v(q_odd) from=$&start to=$&stop
      let ones_even = floor(first_decisions * high_even / supply + 0.5)
      let ones_odd = floor(first_decisions * high_odd / supply + 0.5)
      let agree = (ones_even eq 0) | (ones_even eq first_decisions)
      let agree = agree & ((ones_odd eq 0) | (ones_odd eq first_decisions))
      if agree
        let ones_even = ones_even * count / first_decisions
        let ones_odd = ones_odd * count / first_decisions
      else
        echo "offset: window $&window first decisions differ, so all $&count are counted"
        let stop = start + count * 1e-9
        tran 5p $&stop 0 30p
        meas tran high_even avg v(q_even) from=$&start to=$&stop
        meas tran high_odd avg v(q_odd) from=$&start to=$&stop
        let ones_even = floor(count * high_even / supply + 0.5)
        let ones_odd = floor(count * high_odd / supply + 0.5)
      end
      let stored_key[stored] = key
      let stored_even[stored] = ones_even
      let stored_odd[stored] = ones_odd
      let stored = stored + 1
    end
    if window le 10
      echo "offset: coarse window $&window code $&coarse_trial ones $&ones_even $&ones_odd"
      * a higher coarse code raises the slicer input, so a trial bit stays while the ones are too few
      if (window le 5) & (ones_even lt (coarse_decisions / 2))
        let coarse_even = coarse_trial
      end
      if (window ge 6) & (ones_odd lt (coarse_decisions / 2))
        let coarse_odd = coarse_trial
      end
    else
      echo "offset: window $&window codes $&trial_even $&trial_odd ones $&ones_even $&ones_odd"
      if window le 16
        if ones_even lt decisions / 2
          let code_even = trial_even
        end
        if ones_odd lt decisions / 2
          let code_odd = trial_odd
        end
      else
        if (window eq 17) | (abs(ones_even - decisions / 2) lt distance_even)
          let best_even = trial_even
          let distance_even = abs(ones_even - decisions / 2)
        end
        if (window eq 17) | (abs(ones_odd - decisions / 2) lt distance_odd)
          let best_odd = trial_odd
          let distance_odd = abs(ones_odd - decisions / 2)
        end
      end
    end
  end
  let window = window + 1
end
echo "offset: coarse searches $&coarse_even and $&coarse_odd, trained coarse code $&coarse, fine codes $&best_even and $&best_odd"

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
* unbalanced: more than three quarters of the decisions on one side
let flagged = ((best_even eq 0) | (best_even eq 63)) & (distance_even gt (decisions / 4))
let flagged = flagged + (((best_odd eq 0) | (best_odd eq 63)) & (distance_odd gt (decisions / 4)))
let coarse_end = (coarse eq 0) | (coarse eq 31)
echo "coarse_code = $&coarse"
echo "coarse_end = $&coarse_end"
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
