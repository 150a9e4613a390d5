* Pad ESD diode pair
.subckt io_esd pad vdd vss

* clamps
* The kit's ESD flavour of each diode adds its 1.1 ohm access resistance; the plain diode's 0.6 nohm series
* resistance stalled the lane's transient at every pad.
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=19.64 perim=22 $ 5.5 x 5.5 um n+ in p-well (the model scales area by 1.54), about 29 fF at mid-rail
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=16.23 perim=20 $ 5 x 5 um p+ in n-well (area scaled by 1.54), about 16 fF, the pair and wire near 50 fF

* wire estimate
cw_pad pad vss 4f
.ends io_esd
