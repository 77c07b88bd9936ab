* =============================================================================
* fsum.spice   Passive capacitive feedforward sum for the quantizer
* =============================================================================

.subckt fsum vdd vss inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b sump sumn

* The capacitors are sized so that, with the three comparator inputs (about
* 16 to 21 fF each while lat is low), the input reaches the sum node attenuated
* about 8.5 times, which the +-5-segment taps assume.

* Every switch is an LVT transmission gate. A standard-threshold gate of the
* same size measures 2.8 Mohm at 0.9 V at ss and -20 C, which left 5% of the
* previous sample on the sum node after the ph2 reset.

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------
* sum capacitors, top plates on the sum node
XC0p    sump    botup   sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21   $ 81 fF, weight 1
XC1p    sump    botx1p  sky130_fd_pr__cap_mim_m3_1 w=12.58 l=12.58 $ 324 fF, weight 4
XC2p    sump    botx2p  sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24 $ 216 fF, weight 8/3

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
XC0n    sumn    botun   sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21   $ 81 fF, weight 1
XC1n    sumn    botx1n  sky130_fd_pr__cap_mim_m3_1 w=12.58 l=12.58 $ 324 fF, weight 4
XC2n    sumn    botx2n  sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24 $ 216 fF, weight 8/3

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
