* =============================================================================
* noise_held.inc   integ1 settled, its top-plate parasitic, then held in ph2
* =============================================================================
* Control code for a deck built on integ1_bench.inc and charge_probe.inc. It
* ends on the held ph2 operating point, whose plot is $held2.

save v(vdd) v(x1p) v(x1n) v(xdut.sump) v(xdut.sumn) v(xdut.cmfb) v(xdut.topp) v(xdut.topn) vcs#branch
save v(xdut.botp1) v(xdut.botp2) v(xdut.botp3) v(xdut.botn1) v(xdut.botn2) v(xdut.botn3)
set net_sp = xdut.sump
set net_sn = xdut.sumn
set net_cm = xdut.cmfb

* -----------------------------------------------------------------------------
* Clocked settling
* -----------------------------------------------------------------------------
* Read 7 ns before the ph2e fall of cycle 19 and 9 ns before the ph1e fall of
* cycle 20.
alter rini = 1
op
let start = v(xdut.cmfb)
alter @vhcm[dc] = start
alter rini = 1e15
tran 10n 40.0390625u
set settled = $curplot
let ocm = (v(x1p) + v(x1n))/2
let vod = v(x1p) - v(x1n)
meas tran sp2 find v(xdut.sump) at=39039.375n
meas tran sn2 find v(xdut.sumn) at=39039.375n
meas tran cm2 find v(xdut.cmfb) at=39039.375n
meas tran oc2 find ocm          at=39039.375n
meas tran od2 find vod          at=39039.375n
meas tran sp1 find v(xdut.sump) at=40012.5n
meas tran sn1 find v(xdut.sumn) at=40012.5n
meas tran cm1 find v(xdut.cmfb) at=40012.5n
meas tran vsup find v(vdd)      at=1u

* -----------------------------------------------------------------------------
* Top-plate parasitic
* -----------------------------------------------------------------------------
* With ph1 on and ph1e open, the floating top plates take Cs1/(Cs1 + Cpt) of
* the bottom plates' swing.
alter @vph1[dc]   = vsup
alter @vph1b[dc]  = 0
alter @vph2[dc]   = 0
alter @vph2b[dc]  = vsup
alter @vph2e[dc]  = 0
alter @vph2eb[dc] = vsup
let want_sp = sp1
let want_sn = sn1
let want_cm = cm1
.include hold.inc
alter @vinp[acmag]   = 0.5
alter @vinn[acmag]   = 0.5
alter @vinn[acphase] = 180
alter @vcs[acmag]    = 1
ac lin 1 1meg 1meg
let bottom = (v(xdut.botp1) + v(xdut.botp2) + v(xdut.botp3) - v(xdut.botn1) - v(xdut.botn2) - v(xdut.botn3))/3
let top_ratio = real(bottom/(v(xdut.topp) - v(xdut.topn))) - 1
let sampling_cap = real(mag(i(vcs))/(2*pi*frequency))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vcs[acmag]  = 0
alter @etop[gain]  = 1 + top_ratio
set capplot = $curplot

* -----------------------------------------------------------------------------
* Held ph2
* -----------------------------------------------------------------------------
setplot $settled
alter @vph1[dc]   = 0
alter @vph1b[dc]  = vsup
alter @vph2[dc]   = vsup
alter @vph2b[dc]  = 0
alter @vph2e[dc]  = vsup
alter @vph2eb[dc] = 0
let want_sp = sp2
let want_sn = sn2
let want_cm = cm2
.include hold.inc
set held2 = $curplot
let cm_hold_error_mv = abs((v(x1p) + v(x1n))/2 - {$settled}.oc2)*1000
let x1_held_v        = v(x1p) - v(x1n)
let top_ratio        = {$capplot}.top_ratio
let sampling_cap     = {$capplot}.sampling_cap
let x1_settled_v     = {$settled}.od2
print cm_hold_error_mv x1_settled_v x1_held_v top_ratio
