* Single to differential with calibration on the mission path and a coarse trim
.subckt rx_s2d in cal coarse4 coarse3 coarse2 coarse1 coarse0 outp outn vdd vss

* calibration control
xcalinvn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcalinvp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static

* input switch, open in calibration
xswinn in calb gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 500 ohm with xswinp; twice this width gave 2.5 GHz instead of 2.0 at ss but 64 fF instead of 40 on the CTLE
xswinp in cal gate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: pfet_01v8 at mid-rail is off at ss, -40 C, 1.71 V

* low-pass of the CTLE output, tracking in both modes
* Its mean is the eye's centre while the far transmitter sends PRBS7, so the trims null the chain's offset and
* the far transmitter's shift on the path that carries data. The corner sits 50 times below PRBS7's 15.7 MHz line.
xaverage_r in average vss sky130_fd_pr__res_xhigh_po_0p35 l=87.5 $ about 500 kohm, no DC current, so no drop
xaverage_c average vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: 0.5 us with the resistor, 320 kHz
xswavgn average cal gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closed in calibration, no speed needed
xswavgp average calb gate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, as xswinp

* transconductor into the shunt-feedback node
xgmn outn gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units of the CTLE's short unit: one gave a differential gain of 2.3
xgmp outn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ unit ratio, so the trip matches the CTLE output

* shunt-feedback inverter, outputs at its input and output
xtisn outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units drive two slicers and xrfb
xtisp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ unit ratio
xrfb outp outn vss sky130_fd_pr__res_high_po_0p69 l=3.45 $ 2.0 kohm, differential gain near 3.6 at tt with the gm of xgmn and xgmp; 2.7 kohm gave 4.5 and more of rx_s2d's mismatch at the slicer

* coarse trim, sign and magnitude
* Current into outn leaves through xrfb, so it moves outn - outp by I times 1.4 kohm; current into outp moves
* only the common mode. Code 16 to 31 sources 0 to 15 units into outn, code 15 to 0 sinks 0 to 15, so the trim
* draws current only as far as it corrects, and codes 15 and 16 both add none.
xcoarse_r vdd coarse_nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=11 $ about 65 kohm: 13 uA at tt, a step near 18 mV at the slicer; a supply drop over poly, as xrfb is poly
xcoarse_nref coarse_nbias coarse_nbias coarse_nref_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the sink unit, long for matching
xcoarse_nref_on1 coarse_nref_on vdd coarse_nref_on2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always-on copies of a unit's two switches
xcoarse_nref_on2 coarse_nref_on2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_nref_on1
xcoarse_nfold coarse_pbias coarse_nbias coarse_nfold_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copies the reference into the PMOS diode
xcoarse_nfold_on1 coarse_nfold_on vdd coarse_nfold_on2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_nref_on1
xcoarse_nfold_on2 coarse_nfold_on2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_nref_on1
xcoarse_pref coarse_pbias coarse_pbias coarse_pref_on vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the source unit; lvt keeps the diode's drop under 1.3 V at ss, -40 C
xcoarse_pref_on1 coarse_pref_on vss coarse_pref_on2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always-on copies of a unit's two switches: without them the sources gave 16 % less than the sinks
xcoarse_pref_on2 coarse_pref_on2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_pref_on1
xcoarse_nc coarse_nbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds the mirrors against the units' switching
xcoarse_pc coarse_pbias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xcoarse_nc

* complementary coarse bits
xcoarseb4n coarseb4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb4p coarseb4 coarse4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb3n coarseb3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb3p coarseb3 coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb2n coarseb2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb2p coarseb2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb1n coarseb1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb1p coarseb1 coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb0n coarseb0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xcoarseb0p coarseb0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size

* magnitude units: sources while bit 4 is set, sinks while it is clear, each through its bit and the sign
xcoarse_source3 outn coarse_pbias coarse_sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ narrow, so the units add little to outn
xcoarse_sbit3 coarse_sa3 coarseb3 coarse_sb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ on while bit 3 is set
xcoarse_ssign3 coarse_sb3 coarseb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ on while the sign is set
xcoarse_sink3 outn coarse_nbias coarse_na3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ narrow, so the units add little to outn
xcoarse_nbit3 coarse_na3 coarseb3 coarse_nb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ on while bit 3 is clear
xcoarse_nsign3 coarse_nb3 coarseb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ on while the sign is clear
xcoarse_source2 outn coarse_pbias coarse_sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ as xcoarse_source3
xcoarse_sbit2 coarse_sa2 coarseb2 coarse_sb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ on while bit 2 is set
xcoarse_ssign2 coarse_sb2 coarseb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ on while the sign is set
xcoarse_sink2 outn coarse_nbias coarse_na2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ as xcoarse_sink3
xcoarse_nbit2 coarse_na2 coarseb2 coarse_nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ on while bit 2 is clear
xcoarse_nsign2 coarse_nb2 coarseb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ on while the sign is clear
xcoarse_source1 outn coarse_pbias coarse_sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ as xcoarse_source3
xcoarse_sbit1 coarse_sa1 coarseb1 coarse_sb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ on while bit 1 is set
xcoarse_ssign1 coarse_sb1 coarseb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ on while the sign is set
xcoarse_sink1 outn coarse_nbias coarse_na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ as xcoarse_sink3
xcoarse_nbit1 coarse_na1 coarseb1 coarse_nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ on while bit 1 is clear
xcoarse_nsign1 coarse_nb1 coarseb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ on while the sign is clear
xcoarse_source0 outn coarse_pbias coarse_sa0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_source3
xcoarse_sbit0 coarse_sa0 coarseb0 coarse_sb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while bit 0 is set
xcoarse_ssign0 coarse_sb0 coarseb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while the sign is set
xcoarse_sink0 outn coarse_nbias coarse_na0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcoarse_sink3
xcoarse_nbit0 coarse_na0 coarseb0 coarse_nb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while bit 0 is clear
xcoarse_nsign0 coarse_nb0 coarseb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while the sign is clear

cw_gate gate vss 5f $ wire estimate
cw_average average vss 2f $ wire estimate
cw_outp outp vss 10f $ wire estimate, to two slicers
cw_outn outn vss 12f $ wire estimate, to two slicers and the coarse units
.ends rx_s2d
