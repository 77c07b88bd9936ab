* =============================================================================
* fsum.spice   Passive capacitive feedforward sum for the quantizer
* =============================================================================

.subckt fsum vdd vss inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b sump sumn

* The capacitors are sized so that, with the three comparator inputs (41 fF
* each, whether lat is high or low), the input reaches the sum node attenuated
* 8.53 times, which puts the +-5-segment taps at +-2/3 of the DAC range.

* Every switch is an LVT transmission gate. A standard-threshold gate of the
* same size measures 2.8 Mohm at 0.9 V at ss and -20 C, which left 5% of the
* previous sample on the sum node after the ph2 reset.

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------
* sum capacitors, 50 fF units, top plates on the sum node
* C0, C1 and C2 are 3, 12 and 8 units, so that the weights hold at every
* capacitor corner.
XC0p1   sump    botup   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C0, 3 units of 50 fF
XC0p2   sump    botup   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC0p3   sump    botup   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p1   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C1, 12 units
XC1p2   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p3   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p4   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p5   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p6   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p7   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p8   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p9   sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p10  sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p11  sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1p12  sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p1   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C2, 8 units
XC2p2   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p3   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p4   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p5   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p6   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p7   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2p8   sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* track in ph1
XMtup   botup   ph1     inp    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 21 kohm at 0.9 V, ss, -20 C
XMtupp  botup   ph1b    inp    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMtx1p  botx1p  ph1     x1p    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtx1pp botx1p  ph1b    x1p    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMtx2p  botx2p  ph1     x2p    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtx2pp botx2p  ph1b    x2p    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* reset to vcm in ph2
XMrup   botup   ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrupp  botup   ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrx1p  botx1p  ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrx1pp botx1p  ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrx2p  botx2p  ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrx2pp botx2p  ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrsp   sump    ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum junction on the sum node
XMrspp  sump    ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------
XC0n1   sumn    botun   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C0, 3 units of 50 fF
XC0n2   sumn    botun   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC0n3   sumn    botun   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n1   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C1, 12 units
XC1n2   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n3   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n4   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n5   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n6   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n7   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n8   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n9   sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n10  sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n11  sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC1n12  sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n1   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85            $ C2, 8 units
XC2n2   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n3   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n4   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n5   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n6   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n7   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2n8   sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

XMtun   botun   ph1     inn    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtunp  botun   ph1b    inn    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMtx1n  botx1n  ph1     x1n    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtx1np botx1n  ph1b    x1n    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMtx2n  botx2n  ph1     x2n    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtx2np botx2n  ph1b    x2n    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

XMrun   botun   ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrunp  botun   ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrx1n  botx1n  ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrx1np botx1n  ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrx2n  botx2n  ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrx2np botx2n  ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMrsn   sumn    ph2     vcm    vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrsnp  sumn    ph2b    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwsump  sump    vss     5f                                                  $ wire load estimate, route to the quantizer
Cwsumn  sumn    vss     5f                                                  $ wire load estimate, route to the quantizer

.ends fsum
