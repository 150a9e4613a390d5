* Receive chain offset at the slicer input
.include $ROOT/circuits/rx_frontend.sp
.param vdd_tx=1.71

* supplies and code
vdd vdd 0 {vdd}
vcode2 ctle2 0 {vdd}
vcode1 ctle1 0 {vdd}
vcode0 ctle0 0 {vdd}

* far transmitter at the middle of its swing, behind tx_driver's series resistor (its 150 ohm switch left out)
vtx source 0 {vdd_tx/2}
xseries source pad 0 sky130_fd_pr__res_xhigh_po_5p73 l=5

* pad, front end and rx_s2d in data mode
cpad pad 0 100f
xesd pad vdd 0 io_esd
xfront pad out tia_out ctle2 ctle1 ctle0 vdd 0 rx_frontend
xs2d out 0 outp outn vdd 0 rx_s2d

.control
let worst = 0
foreach supply 1.71 1.89
  alterparam vdd_tx = $supply
  reset
  op
  let offset = (v(outp) - v(outn))*1e3
  echo "offset at transmitter supply $supply: $&offset mV, pad $&v(pad) V, CTLE out $&v(out) V"
  if abs(offset) gt abs(worst)
    let worst = offset
  end
end
echo "offset_mv = $&worst"
.endc
.end
