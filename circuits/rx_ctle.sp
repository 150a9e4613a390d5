* Inverter CTLE with switched high-pass branches
.subckt rx_ctle in out ctle2 ctle1 ctle0 vdd vss

* input buffer
* The buffer keeps the coupling caps and the main stage off rx_tia's output, whose pole must stay above 2 GHz
* for rx_tia to fall like one pole to 1 GHz.
xbuffer_n buffer_sum in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=4 mult=4 $ rx_tia's unit, so the buffer's trip point is rx_tia's at every corner and crossing; 4 units load rx_tia's output with about 60 fF
xbuffer_p buffer_sum in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.26 as=0.26 pd=2.48 ps=2.48 m=4 mult=4 $ lvt as in rx_tia; W sets the trip point on rx_tia's
xdrive_n drive buffer_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12 $ 12 short units drive the coupling caps with about 100 ohm
xdrive_p drive buffer_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12 mult=12 $ unit ratio puts drive at the short unit's trip point, the bias of the branches
xbuffer_feedback buffer_sum drive vss sky130_fd_pr__res_high_po_1p41 l=8 $ 2.1 kohm at tt, buffer gain near 1.7 at tt

* main transconductor
xmain_n sum drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one short unit: against 14 high-pass units it gives 17.9 dB at code 7 at tt and 18.3 dB at ss
xmain_p sum drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit ratio, trip point of the load

* trip-point bias
xbias_n bias bias bias_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 units keep the bias near 190 ohm against the coupling-cap current
xbias_p bias bias bias_sp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ the short unit's lvt PMOS (3/0.35 per NMOS of 2/0.15), so the bias is the high-pass units' own trip point
xbias_en bias_sn vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ always-on copy of a branch enable, same source drop as the branches
xbias_ep bias_sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4 mult=4 $ always-on copy of a branch enable
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6.1 pF, holds the bias against the coupling-cap current above 300 MHz

* high-pass branch of ctle0
xhigh_n0 sum gate_n0 source_n0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ 2 units, binary weight of ctle0
xenable_n0 source_n0 ctle0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ rail switch with full gate drive, four times the branch width: a narrower switch's drop, copied into the bias, left the bias 25 mV above the load's trip point at fs, 125 C
xkeep_n0 source_n0 ctle0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, holds a disabled source at vdd; a floating source stalled the transient
xcouple_n0 gate_n0 drive sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93 $ 19 fF, 6 times the NMOS gate
xreturn_n0 gate_n0 bias vss sky130_fd_pr__res_high_po_0p35 l=7.08 $ 8 kohm at tt, zero near 1 GHz with the coupling cap
xhigh_p0 sum gate_p0 source_p0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 2 units, binary weight of ctle0; lvt, as every self-biased PMOS of the front end
xenable_p0 source_p0 ctle0_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2 $ rail switch with full gate drive, as xenable_n
xkeep_p0 source_p0 ctle0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds a disabled source at vss
xcouple_p0 gate_p0 drive sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65 $ 46 fF, about 3.5 times the lvt PMOS gate
xreturn_p0 gate_p0 bias vss sky130_fd_pr__res_high_po_0p35 l=1.75 $ 2.7 kohm at tt, same time constant as the NMOS path

* high-pass branch of ctle1
xhigh_n1 sum gate_n1 source_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 units, binary weight of ctle1
xenable_n1 source_n1 ctle1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ rail switch with full gate drive, four times the branch width: a narrower switch's drop, copied into the bias, left the bias 25 mV above the load's trip point at fs, 125 C
xkeep_n1 source_n1 ctle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, holds a disabled source at vdd; a floating source stalled the transient
xcouple_n1 gate_n1 drive sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21 $ 38 fF, 6 times the NMOS gate
xreturn_n1 gate_n1 bias vss sky130_fd_pr__res_high_po_0p35 l=3.06 $ 4 kohm at tt, zero near 1 GHz with the coupling cap
xhigh_p1 sum gate_p1 source_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4 $ 4 units, binary weight of ctle1; lvt, as every self-biased PMOS of the front end
xenable_p1 source_p1 ctle1_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4 mult=4 $ rail switch with full gate drive, as xenable_n
xkeep_p1 source_p1 ctle1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds a disabled source at vss
xcouple_p1 gate_p1 drive sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63 $ 92 fF, about 3.5 times the lvt PMOS gate
xreturn_p1 gate_p1 bias vss sky130_fd_pr__res_high_po_0p69 l=1.75 $ 1.4 kohm at tt, same time constant as the NMOS path

* high-pass branch of ctle2
xhigh_n2 sum gate_n2 source_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 units, binary weight of ctle2
xenable_n2 source_n2 ctle2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8 $ rail switch with full gate drive, four times the branch width: a narrower switch's drop, copied into the bias, left the bias 25 mV above the load's trip point at fs, 125 C
xkeep_n2 source_n2 ctle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, holds a disabled source at vdd; a floating source stalled the transient
xcouple_n2 gate_n2 drive sky130_fd_pr__cap_mim_m3_1 w=6.01 l=6.01 $ 76 fF, 6 times the NMOS gate
xreturn_n2 gate_n2 bias vss sky130_fd_pr__res_high_po_0p35 l=1.04 $ 2 kohm at tt, zero near 1 GHz with the coupling cap
xhigh_p2 sum gate_p2 source_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8 $ 8 units, binary weight of ctle2; lvt, as every self-biased PMOS of the front end
xenable_p2 source_p2 ctle2_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=8 mult=8 $ rail switch with full gate drive, as xenable_n
xkeep_p2 source_p2 ctle2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, holds a disabled source at vss
xcouple_p2 gate_p2 drive sky130_fd_pr__cap_mim_m3_1 w=9.44 l=9.44 $ 184 fF, about 3.5 times the lvt PMOS gate
xreturn_p2 gate_p2 bias vss sky130_fd_pr__res_high_po_1p41 l=1.73 $ 0.68 kohm at tt, same time constant as the NMOS path

* shunt-feedback load
xload_n out sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 units give the summing node a low input resistance
xload_p out sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8 $ unit ratio puts the output at the trip point of rx_s2d's replica
xfeedback sum out vss sky130_fd_pr__res_high_po_1p41 l=1.50 $ 0.62 kohm at tt, DC gain about 0.4 with the main stage

* code inverters
xinvert0_n ctle0_b ctle0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static control
xinvert0_p ctle0_b ctle0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static control
xinvert1_n ctle1_b ctle1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static control
xinvert1_p ctle1_b ctle1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static control
xinvert2_n ctle2_b ctle2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static control
xinvert2_p ctle2_b ctle2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum size, static control

.ends rx_ctle
