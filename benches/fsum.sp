fsum testbench
* =============================================================================
* fsum.sp   Gains of the feedforward sum from each input
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, common mode and phases
* -----------------------------------------------------------------------------
* The cycle opens with ph2, so the floating sum nodes are reset before the
* first measurement.
Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vcmsrc  vcmsrc  0       0.9
Rcm     vcmsrc  vcm     20
Ccm     vcm     0       100n

Vph2    ph2s    0       pulse(0 {vdd} 10n 2n 2n 954.5625n 1953.125n)
Vph2b   ph2bs   0       pulse({vdd} 0 10n 2n 2n 954.5625n 1953.125n)
Vph1    ph1s    0       pulse(0 {vdd} 986.5625n 2n 2n 954.5625n 1953.125n)
Vph1b   ph1bs   0       pulse({vdd} 0 986.5625n 2n 2n 954.5625n 1953.125n)
Rph2    ph2s    ph2     200
Rph2b   ph2bs   ph2b    200
Rph1    ph1s    ph1     200
Rph1b   ph1bs   ph1b    200

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Each input steps to 0.3 V differential during ph2 of its own cycle. The
* first cycle is the zero reference, and u, x1 and x2 follow in turn.
.param step=0.15
Vup     ups     0       pwl(0 0.9 2441n 0.9 2443n {0.9+step} 4394n {0.9+step} 4396n 0.9)
Vun     uns     0       pwl(0 0.9 2441n 0.9 2443n {0.9-step} 4394n {0.9-step} 4396n 0.9)
Vx1p    x1ps    0       pwl(0 0.9 4394n 0.9 4396n {0.9+step} 6347n {0.9+step} 6349n 0.9)
Vx1n    x1ns    0       pwl(0 0.9 4394n 0.9 4396n {0.9-step} 6347n {0.9-step} 6349n 0.9)
Vx2p    x2ps    0       pwl(0 0.9 6347n 0.9 6349n {0.9+step})
Vx2n    x2ns    0       pwl(0 0.9 6347n 0.9 6349n {0.9-step})
Rup     ups     inp     500
Run     uns     inn     500
Rx1p    x1ps    x1p     500
Rx1n    x1ns    x1n     500
Rx2p    x2ps    x2p     500
Rx2n    x2ns    x2n     500

Xdut vdd vss inp inn x1p x1n x2p x2n vcm ph1 ph1b ph2 ph2b sump sumn fsum

* -----------------------------------------------------------------------------
* Stage-1 quantizer on the sum node
* -----------------------------------------------------------------------------
* lat stays low, as it is through ph1 in the modulator, and the preamplifiers
* load the sum node at their own operating point on the ladder taps.
.include ../cells/quant2.spice

Vrefp   vrefps  0       1.65
Rrefp   vrefps  vrefp   20
Crefp   vrefp   0       100n
Vrefn   vrefns  0       0.15
Rrefn   vrefns  vrefn   20
Crefn   vrefn   0       100n
Ibias   ibias   0       5u
Rbias   ibias   0       10meg
Vib1    ib1     0       0.6
Vib2    ib2     0       0.6
Vlat    lat     0       0
Vrst    rst     0       0

Xbias   vdd vss ibias ib1 ib2 vbn bias
Xladder vrefp vrefn vss p9 p6 p5 p3 mid n3 n5 n6 n9 ladder
Xquant2 vdd vss sump sumn p5 mid n5 vbn lat rst d1 d2 d3 quant2

.save v(sump) v(sumn) v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n)
.tran 1n 7.82u

.control
run
let sum = v(sump) - v(sumn)
let uin = v(inp) - v(inn)
let x1in = v(x1p) - v(x1n)
let x2in = v(x2p) - v(x2n)

* differential sum at the end of each ph1
meas tran s_zero   find sum  at=1928n
meas tran s_u      find sum  at=3881n
meas tran s_x1     find sum  at=5834n
meas tran s_x2     find sum  at=7787n
meas tran in_u     find uin  at=3881n
meas tran in_x1    find x1in at=5834n
meas tran in_x2    find x2in at=7787n

* what the ph2 reset leaves of the x1 cycle
meas tran s_reset  find sum  at=6826n

let gain_u = (s_u - s_zero)/in_u
let gain_x1 = (s_x1 - s_zero)/in_x1
let gain_x2 = (s_x2 - s_zero)/in_x2
let ratio_x1 = gain_x1/gain_u
let ratio_x2 = gain_x2/gain_u
let attenuation = 1/gain_u
let offset_mv = s_zero*1e3
let reset_residue_pct = 100*(s_reset - s_zero)/(s_x1 - s_zero)
print gain_u ratio_x1 ratio_x2 attenuation offset_mv reset_residue_pct
.endc
.end
