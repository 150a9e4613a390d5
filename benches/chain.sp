* Receive chain offset at the slicer input
.include $ROOT/circuits/rx_frontend.sp
.param vdd_tx=1.71

* supplies and code
vdd vdd 0 {vdd}
vcode2 ctle2 0 {vdd}
vcode1 ctle1 0 {vdd}
vcode0 ctle0 0 {vdd}

* chain with no signal current: pad, front end and rx_s2d in data mode
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend
xs2d out 0 vdd 0 0 0 0 outp outn vdd 0 rx_s2d

* the same chain with the far transmitter at the middle of its swing, behind tx_driver's series resistor
vtx source 0 {vdd_tx/2}
xseries source driven_pad 0 sky130_fd_pr__res_xhigh_po_5p73 l=5
cdriven_pad driven_pad 0 100f
xdriven_esd driven_pad vdd 0 io_esd
xdriven_front driven_pad driven_out driven_tia ctle2 ctle1 ctle0 vdd 0 rx_frontend
xdriven_s2d driven_out 0 vdd 0 0 0 0 driven_outp driven_outn vdd 0 rx_s2d

.control
let shift = 0
op
let offset_mv = (v(outp) - v(outn))*1e3
echo "pad $&v(pad) V, CTLE out $&v(out) V, rx_s2d low-pass $&v(xs2d.average) V"
echo "offset_mv = $&offset_mv"
foreach supply 1.71 1.89
  alterparam vdd_tx = $supply
  reset
  op
  let driven = (v(driven_outp) - v(driven_outn) - v(outp) + v(outn))*1e3
  echo "far transmitter at $supply V moves the slicer input by $&driven mV"
  if abs(driven) gt abs(shift)
    let shift = driven
  end
end
echo "transmitter_shift_mv = $&shift"
.endc
.end
