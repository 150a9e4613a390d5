* StrongARM slicer with trim
.subckt rx_slicer inp inn ck trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss

* clocked tail and input pair
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W for 10 mV decisions within 300 ps at ss (300.4 ps with the trim of one unit device, in the block simulations' decision deck)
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

* trim bias at the input common mode
* The units take the input pair's common-mode gate voltage from rx_s2d and share its tail, so their current
* moves with the pair's overdrive as its gm does, not with an inverter's trip point; a step in volts, unit
* current over the pair's gm, then stays near 1.5 mV where rx_s2d's common mode and the skews move.
xsensep inp bias vss sky130_fd_pr__res_xhigh_po_0p35 l=25 $ about 180 kohm: no DC current, 0.2 us with the hold capacitance, 370 kohm across rx_s2d
xsensen inn bias vss sky130_fd_pr__res_xhigh_po_0p35 l=25 $ matches xsensep
* The units' gates take charge from bias at each clock edge as the tail moves. With 0.6 pF here the threshold
* at code 0 still crept by 0.08 mV a cycle after 80 cycles at ff as bias settled from its operating point.
xbiasmos vss bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF of gate; with xbiasmim about a quarter of the dip
xbiasmim bias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, kept

* complementary trim bits; bit 0 needs none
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

* trim units, all one device
* Bits 5 to 1 move 16, 8, 4, 2 and 1 units from the right drain node to the left; bit 0 turns one unit
* on the left only, half a move. An off unit still draws a little from its drain node as its source
* recharges, the same on either side, so every weight keeps its ratio and the carry is one step.
xunitl5 left bias nodel5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ L=0.65 gave 1.58 mV a step at tt; at L=1.2 an off unit's draw cancelled the trim
xswitchl5 nodel5 trim5 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ in the source, so the drain load never changes
xunitr5 right bias noder5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ 16 units
xswitchr5 noder5 trimb5 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16 $ as xswitchl5
xunitl4 left bias nodel4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units
xswitchl4 nodel4 trim4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ as xswitchl5
xunitr4 right bias noder4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ 8 units
xswitchr4 noder4 trimb4 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8 $ as xswitchl5
xunitl3 left bias nodel3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units
xswitchl3 nodel3 trim3 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ as xswitchl5
xunitr3 right bias noder3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ 4 units
xswitchr3 noder3 trimb3 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4 $ as xswitchl5
xunitl2 left bias nodel2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units
xswitchl2 nodel2 trim2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ as xswitchl5
xunitr2 right bias noder2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units
xswitchr2 noder2 trimb2 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2 $ as xswitchl5
xunitl1 left bias nodel1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 unit
xswitchl1 nodel1 trim1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xswitchl5
xunitr1 right bias noder1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 unit
xswitchr1 noder1 trimb1 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xswitchl5
xunitl0 left bias nodel0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit, left only
xswitchl0 nodel0 trim0 tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xswitchl5
xunitr0 right bias noder0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off copy, the same drain load and off draw on right
xswitchr0 noder0 vss tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off

* fixed unit on the right puts zero correction at code 32; its off copy on the left matches xunitr0
xunitrz right bias noderz vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one unit
xswitchrz noderz vdd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on
xunitlz left bias nodelz vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off copy, as xunitr0
xswitchlz nodelz vss tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off

cw_left left vss 2f $ wire estimate
cw_right right vss 2f $ wire estimate
cw_outl outl vss 2f $ wire estimate
cw_outr outr vss 2f $ wire estimate
cw_tail tail vss 3f $ wire estimate
cw_q q vss 2f $ wire estimate
cw_qb qb vss 2f $ wire estimate
cw_bias bias vss 3f $ wire estimate
.ends rx_slicer
