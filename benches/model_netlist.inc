* =============================================================================
* model_netlist.inc   Whole modulator held static for model parameters
* =============================================================================
* The instance line is the one of mod.sp and conv.sp, so a mismatch sample
* draws the same device values here.

.param period = 1.953125u

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
Vvdd   vdd    0 {vdd}
Vvrefp refp_s 0 1.65
Vvrefn refn_s 0 0.15
Vvcm   vcm_s  0 0.90
Vvcmi  vcmi_s 0 0.60
Rrefp  refp_s vrefp 20
Rrefn  refn_s vrefn 20
Rvcm   vcm_s  vcm   20
Rvcmi  vcmi_s vcmi  20
Crefp  vrefp  0 100n
Crefn  vrefn  0 100n
Cvcm   vcm    0 100n
Cvcmi  vcmi   0 100n
Ibias  ibias  0 5u
Rbias  ibias  0 10meg

* -----------------------------------------------------------------------------
* Clock and reset held
* -----------------------------------------------------------------------------
* CLK high holds ph1, so fsum tracks its inputs and lat stays low, with every
* StrongARM precharged. rst high shorts Ci1 and Ci2 and clears the latches.
Vclk   clk_s  0 {vdd}
Rclk   clk_s  clk 200
Vrst   rst_s  0 {vdd}
Rrst   rst_s  rst 200
Vinp   inp_s  0 dc 0.9 ac 0
Vinn   inn_s  0 dc 0.9 ac 0
Rinp   inp_s  inp 500
Rinn   inn_s  inn 500

xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 mash

* -----------------------------------------------------------------------------
* Forced integrator outputs and sum node
* -----------------------------------------------------------------------------
* x1 and x2 are forced through 1 ohm, against which the OTAs in reset cannot
* pull. The sum node is forced only for the threshold sweep; its 1 Tohm
* leaves the capacitive sum free at 100 kHz and sets its DC level.
Vsweep sweep  0 0
Vx1p   fx1p   0 dc 0.9 ac 0
Vx1n   fx1n   0 dc 0.9 ac 0
Rx1p   fx1p   xdut.x1p 1
Rx1n   fx1n   xdut.x1n 1
Bx2p   bx2p   0 v = 0.9 + v(sweep)/2
Bx2n   bx2n   0 v = 0.9 - v(sweep)/2
Vx2p   bx2p   fx2p dc 0 ac 0
Vx2n   bx2n   fx2n dc 0 ac 0
Rx2p   fx2p   xdut.x2p 1
Rx2n   fx2n   xdut.x2n 1
Bsp    fsp    0 v = 0.9 + v(sweep)/2
Bsn    fsn    0 v = 0.9 - v(sweep)/2
Rsp    fsp    xdut.sump 1e12
Rsn    fsn    xdut.sumn 1e12

* -----------------------------------------------------------------------------
* Operating points
* -----------------------------------------------------------------------------
* Newton from the junction guess fails on this netlist after its 100
* iterations, and gmin stepping then finds the point. noopiter starts with gmin
* stepping and reaches the same point a third sooner. The ac and dc analyses
* below each make their own point, and the one that the device probes read is
* made in the control block ahead of this file.
.options noopiter

.control
set wr_singlescale
set wr_vecnames

* sum weights
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 100k 100k
let wup = real(v(xdut.sump)/v(inp))
let wun = real(v(xdut.sumn)/v(inn))
print wup wun
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vx1p[acmag] = 1
alter @vx1n[acmag] = 1
alter @vx1n[acphase] = 180
ac lin 1 100k 100k
let w1p = real(v(xdut.sump)/v(xdut.x1p))
let w1n = real(v(xdut.sumn)/v(xdut.x1n))
print w1p w1n
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 0
alter @vx2p[acmag] = 1
alter @vx2n[acmag] = 1
alter @vx2n[acphase] = 180
ac lin 1 100k 100k
let w2p = real(v(xdut.sump)/v(xdut.x2p))
let w2n = real(v(xdut.sumn)/v(xdut.x2n))
print w2p w2n
alter @vx2p[acmag] = 0
alter @vx2n[acmag] = 0

* thresholds
alter rsp = 1
alter rsn = 1
dc vsweep -0.35 0.35 1m
let q1 = v(xdut.xq2.xd1.ap) - v(xdut.xq2.xd1.am)
let q2 = v(xdut.xq2.xd2.ap) - v(xdut.xq2.xd2.am)
let q3 = v(xdut.xq2.xd3.ap) - v(xdut.xq2.xd3.am)
let f1 = v(xdut.xf3.xt1.ap) - v(xdut.xf3.xt1.am)
let f2 = v(xdut.xf3.xt2.ap) - v(xdut.xf3.xt2.am)
let f3 = v(xdut.xf3.xt3.ap) - v(xdut.xf3.xt3.am)
let f4 = v(xdut.xf3.xt4.ap) - v(xdut.xf3.xt4.am)
let f5 = v(xdut.xf3.xt5.ap) - v(xdut.xf3.xt5.am)
let f6 = v(xdut.xf3.xt6.ap) - v(xdut.xf3.xt6.am)
let f7 = v(xdut.xf3.xt7.ap) - v(xdut.xf3.xt7.am)
wrdata preamps.dat q1 q2 q3 f1 f2 f3 f4 f5 f6 f7
.endc
