* StrongARM slicer with trim
.subckt rx_slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clocked tail and input pair
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W for 10 mV decisions within 300 ps at ss
xinp left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt: the regular device missed 300 ps at ss
xinn right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xinp

* regenerative latch
xlatchnl outl outr left vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt saves 20 ps of regeneration at ss
xlatchnr outr outl right vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xlatchnl
xlatchpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ restores the losing side, light load on outl
xlatchpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches xlatchpl

* precharge on ck low
xpreol outl ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W=1 left 7 mV of the last decision at the next edge
xpreor outr ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpreol
xpreil left ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges left and the trim unit drains
xpreir right ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpreil

* set and reset from the latch outputs
xsetn setl outl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the only load on outl, the same in either state
xsetp setl outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip near 0.9 V, below the common dip of outl
xresetn setr outr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xsetn
xresetp setr outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xsetp

* active-low copies for the pull-ups
xpulln pulll setl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 3 um pull-up
xpullp pulll setl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpulln
xpullrn pullr setr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xpulln
xpullrp pullr setr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xpullp

* SR latch driven from both sides
* q never loads outl directly: a q-dependent load on outl gave 2 mV of hysteresis.
xqup q pulll vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets q against the keeper into 10 fF
xqdown q setr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets q, a third of the pull-up width
xqbup qb pullr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xqup
xqbdown qb setl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xqdown
xkeepqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper holds q through precharge
xkeepqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkeepbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkeepbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

* trim bias at an inverter trip point
xbiasn bias bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, 26 uA static
xbiasp bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ ratio 3 puts bias at 0.90 V, near the input common mode; the trim was tuned with it
xbiasmos vss bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 130 fF of gate
xbiasmim bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF; the units' gate charge moved bias by 0.3 V without it

* complementary trim bits
xtrimbn5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size
xtrimbp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, minimum size

* coarse trim, whole units steered by bits 5 to 3
xunitl5 left bias nodel5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ lvt tracks the input pair, L=0.35 gives 12 mV per pair at tt
xswitchl5 nodel5 trim5 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ in the source, so the drain load on left never changes
xunitr5 right bias noder5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ mirror of xunitl5
xswitchr5 noder5 trimb5 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8 $ in the source, so the drain load on right never changes
xunitl4 left bias nodel4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ lvt tracks the input pair, L=0.35 gives 12 mV per pair at tt
xswitchl4 nodel4 trim4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ in the source, so the drain load on left never changes
xunitr4 right bias noder4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ mirror of xunitl4
xswitchr4 noder4 trimb4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4 $ in the source, so the drain load on right never changes
xunitl3 left bias nodel3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ lvt tracks the input pair, L=0.35 gives 12 mV per pair at tt
xswitchl3 nodel3 trim3 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ in the source, so the drain load on left never changes
xunitr3 right bias noder3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ mirror of xunitl3
xswitchr3 noder3 trimb3 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ in the source, so the drain load on right never changes

* fine trim, bits 2 to 0 swap a wide and a narrow unit between the sides
xunitla2 left bias nodela2 vss sky130_fd_pr__nfet_01v8_lvt w=1.29 l=0.35 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ wider by the bit weight, tuned at tt
xswitchla2 nodela2 trim2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitlb2 left bias nodelb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow partner
xswitchlb2 nodelb2 trimb2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitra2 right bias nodera2 vss sky130_fd_pr__nfet_01v8_lvt w=1.29 l=0.35 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ mirror of xunitla2
xswitchra2 nodera2 trimb2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes
xunitrb2 right bias noderb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xunitlb2
xswitchrb2 noderb2 trim2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes
xunitla1 left bias nodela1 vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ wider by the bit weight, tuned at tt
xswitchla1 nodela1 trim1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitlb1 left bias nodelb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow partner
xswitchlb1 nodelb1 trimb1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitra1 right bias nodera1 vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ mirror of xunitla1
xswitchra1 nodera1 trimb1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes
xunitrb1 right bias noderb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xunitlb1
xswitchrb1 noderb1 trim1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes
xunitla0 left bias nodela0 vss sky130_fd_pr__nfet_01v8_lvt w=0.595 l=0.35 ad=0.173 as=0.173 pd=1.77 ps=1.77 $ wider by the bit weight, tuned at tt
xswitchla0 nodela0 trim0 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitlb0 left bias nodelb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow partner
xswitchlb0 nodelb0 trimb0 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitra0 right bias nodera0 vss sky130_fd_pr__nfet_01v8_lvt w=0.595 l=0.35 ad=0.173 as=0.173 pd=1.77 ps=1.77 $ mirror of xunitla0
xswitchra0 nodera0 trimb0 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes
xunitrb0 right bias noderb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror of xunitlb0
xswitchrb0 noderb0 trim0 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes

* fixed half step on the right puts zero correction at code 32
xunitlz left bias nodelz vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow partner
xswitchlz nodelz vdd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on left never changes
xunitrz right bias noderz vss sky130_fd_pr__nfet_01v8_lvt w=0.595 l=0.35 ad=0.173 as=0.173 pd=1.77 ps=1.77 $ wide as bit 0, half a step
xswitchrz noderz vdd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the source, so the drain load on right never changes

cw_left left vss 2f $ wire estimate
cw_right right vss 2f $ wire estimate
cw_outl outl vss 2f $ wire estimate
cw_outr outr vss 2f $ wire estimate
cw_tail tail vss 3f $ wire estimate
cw_q q vss 2f $ wire estimate
cw_qb qb vss 2f $ wire estimate
cw_bias bias vss 3f $ wire estimate
.ends rx_slicer
