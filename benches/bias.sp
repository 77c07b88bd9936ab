bias testbench
* =============================================================================
* bias.sp   Output currents and power of the bias mirrors
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and reference current
* -----------------------------------------------------------------------------
* The reference current ramps with the supply, because a full 5 uA drawn from an
* unpowered mirror would pull ibias far below ground.
Vdd     vdd     0       pwl(0 0 5u {vdd})
Vss     vss     0       0
Iref    ibias   0       pwl(0 0 5u 5u)
Rref    ibias   0       10Meg

Xdut vdd vss ibias ib1 ib2 vbn bias

* -----------------------------------------------------------------------------
* OTA input diodes
* -----------------------------------------------------------------------------
Vsense1 ib1     diode1  0
Vsense2 ib2     diode2  0
XMload1 diode1  diode1  vss    vss  sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload2 diode2  diode2  vss    vss  sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Comparator tails
* -----------------------------------------------------------------------------
* Twenty preamplifier tails load vbn as in the modulator, and one of them is
* read at the lowest source voltage that a preamplifier reaches.
Vsense3 tail1   0       0.25
Vtails  tails   0       0.6
XMtail1 tail1   vbn     vss    vss  sky130_fd_pr__nfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtails tails   vbn     vss    vss  sky130_fd_pr__nfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=19

* -----------------------------------------------------------------------------
* Output compliance copy
* -----------------------------------------------------------------------------
* A second copy on a steady supply drives a swept voltage source, which reads
* the output current across the whole OTA bias range.
Vddc    vddc    0       {vdd}
Irefc   ibiasc  0       5u
Rrefc   ibiasc  0       10Meg
Xcheck vddc vss ibiasc ibc1 ibc2 vbnc bias
Vout1   ibc1    0       0.7
Vout2   ibc2    0       0.7

.save v(vdd) v(ib1) v(ib2) v(vbn) i(Vout1) i(Vsense1) i(Vsense2) i(Vsense3) i(Vdd)
.tran 10n 40u

.control
run
meas tran i_ib1  avg i(Vsense1) from=30u to=40u
meas tran i_ib2  avg i(Vsense2) from=30u to=40u
meas tran i_vdd  avg i(Vdd)     from=30u to=40u
meas tran v_ib1  avg v(ib1)     from=30u to=40u
meas tran v_ib2  avg v(ib2)     from=30u to=40u
meas tran i_tail avg i(Vsense3) from=30u to=40u
meas tran v_vbn  avg v(vbn)     from=30u to=40u
let ib1_ua = i_ib1*1e6
let ib2_ua = i_ib2*1e6
let tail_ua = -i_tail*1e6
let power_uw = -i_vdd*v(vdd)[length(v(vdd))-1]*1e6
print ib1_ua ib2_ua tail_ua v_vbn power_uw

* current spread over 0.3 to 1.1 V at the output
dc Vout1 0.3 1.1 0.02
let i_out = i(Vout1)
let ib_span_pct = 100*(vecmax(i_out) - vecmin(i_out))/mean(i_out)
print ib_span_pct
.endc
.end
