integ1: OTA 1 loaded gain inside integ1
* =============================================================================
* integ1.sp   OTA 1's DC gain read through integ1's pins and labels
* =============================================================================

.param period = 1.953125u
.param move   = 0.2
.include ota_sources.inc
.include next_stage.inc
.include integ1_bench.inc

* -----------------------------------------------------------------------------
* Next stages
* -----------------------------------------------------------------------------
Xnext   vddl 0 x1p x1n vcm vcmi vrefp vrefn ibias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat x1_stage

* -----------------------------------------------------------------------------
* Stretched ph2 at the read points
* -----------------------------------------------------------------------------
* The ph2 of cycles 19, 29 and 44 lasts one period longer, with ph1 and the
* next decision left out. The input holds x1 still in each ph1 left out.
* The phase sources keep running, and each current below fills one source's
* gap through its 200 ohm (vdd/200 moves the node by vdd).
Iph1    ph1     0       pwl(0 0
+ {20*period+2n} 0 {20*period+4n} {vdd/200} {20*period+964n} {vdd/200} {20*period+966n} 0
+ {30*period+2n} 0 {30*period+4n} {vdd/200} {30*period+964n} {vdd/200} {30*period+966n} 0
+ {45*period+2n} 0 {45*period+4n} {vdd/200} {45*period+964n} {vdd/200} {45*period+966n} 0)
Iph1b   0       ph1b    pwl(0 0
+ {20*period+2n} 0 {20*period+4n} {vdd/200} {20*period+964n} {vdd/200} {20*period+966n} 0
+ {30*period+2n} 0 {30*period+4n} {vdd/200} {30*period+964n} {vdd/200} {30*period+966n} 0
+ {45*period+2n} 0 {45*period+4n} {vdd/200} {45*period+964n} {vdd/200} {45*period+966n} 0)
Iph1e   ph1e    0       pwl(0 0
+ {20*period+2n} 0 {20*period+4n} {vdd/200} {20*period+959n} {vdd/200} {20*period+961n} 0
+ {30*period+2n} 0 {30*period+4n} {vdd/200} {30*period+959n} {vdd/200} {30*period+961n} 0
+ {45*period+2n} 0 {45*period+4n} {vdd/200} {45*period+959n} {vdd/200} {45*period+961n} 0)
Iph1eb  0       ph1eb   pwl(0 0
+ {20*period+2n} 0 {20*period+4n} {vdd/200} {20*period+959n} {vdd/200} {20*period+961n} 0
+ {30*period+2n} 0 {30*period+4n} {vdd/200} {30*period+959n} {vdd/200} {30*period+961n} 0
+ {45*period+2n} 0 {45*period+4n} {vdd/200} {45*period+959n} {vdd/200} {45*period+961n} 0)
Iph2    0       ph2     pwl(0 0
+ {19*period+1942n} 0 {19*period+1944n} {vdd/200} {20*period+980n} {vdd/200} {20*period+982n} 0
+ {29*period+1942n} 0 {29*period+1944n} {vdd/200} {30*period+980n} {vdd/200} {30*period+982n} 0
+ {44*period+1942n} 0 {44*period+1944n} {vdd/200} {45*period+980n} {vdd/200} {45*period+982n} 0)
Iph2b   ph2b    0       pwl(0 0
+ {19*period+1942n} 0 {19*period+1944n} {vdd/200} {20*period+980n} {vdd/200} {20*period+982n} 0
+ {29*period+1942n} 0 {29*period+1944n} {vdd/200} {30*period+980n} {vdd/200} {30*period+982n} 0
+ {44*period+1942n} 0 {44*period+1944n} {vdd/200} {45*period+980n} {vdd/200} {45*period+982n} 0)
Iph2e   0       ph2e    pwl(0 0
+ {19*period+1937n} 0 {19*period+1939n} {vdd/200} {20*period+980n} {vdd/200} {20*period+982n} 0
+ {29*period+1937n} 0 {29*period+1939n} {vdd/200} {30*period+980n} {vdd/200} {30*period+982n} 0
+ {44*period+1937n} 0 {44*period+1939n} {vdd/200} {45*period+980n} {vdd/200} {45*period+982n} 0)
Iph2eb  ph2eb   0       pwl(0 0
+ {19*period+1937n} 0 {19*period+1939n} {vdd/200} {20*period+980n} {vdd/200} {20*period+982n} 0
+ {29*period+1937n} 0 {29*period+1939n} {vdd/200} {30*period+980n} {vdd/200} {30*period+982n} 0
+ {44*period+1937n} 0 {44*period+1939n} {vdd/200} {45*period+980n} {vdd/200} {45*period+982n} 0)
Ilat    0       lat     pwl(0 0
+ {19*period+1945n} 0 {19*period+1947n} {vdd/200} {20*period+959n} {vdd/200} {20*period+961n} 0
+ {29*period+1945n} 0 {29*period+1947n} {vdd/200} {30*period+959n} {vdd/200} {30*period+961n} 0
+ {44*period+1945n} 0 {44*period+1947n} {vdd/200} {45*period+959n} {vdd/200} {45*period+961n} 0)

.control
save v(vdd) v(x1p) v(x1n) v(hsp) v(xdut.sump) v(xdut.sumn) v(xdut.cmfb)
set net_sp = xdut.sump
set net_sn = xdut.sumn
set net_cm = xdut.cmfb

* -----------------------------------------------------------------------------
* Clocked settling
* -----------------------------------------------------------------------------
* The common mode is read 7 ns before the ph2e fall of cycle 19 and at the
* +0.8 V and -0.8 V points of x1 in cycles 29 and 44. The holds take their
* targets 7 ns before the end of each stretched ph2 instead, because at the
* normal instant the trapezoidal solution still alternates from one 10 ns step
* to the next (up to 20 uV on sump and 2 uV on cmfb). A hold of one such step
* lands up to 10 mV from the clocked common mode.
alter rini = 1
op
let start = v(xdut.cmfb)
alter @vhcm[dc] = start
alter rini = 1e15
tran 10n 89.84375u
set settled = $curplot
let ocm = (v(x1p) + v(x1n))/2
let vod = v(x1p) - v(x1n)
meas tran sp2 find v(xdut.sump) at=40992.5n
meas tran sn2 find v(xdut.sumn) at=40992.5n
meas tran cm2 find v(xdut.cmfb) at=40992.5n
meas tran oc2 find ocm          at=39039.375n
meas tran spp find v(xdut.sump) at=60523.75n
meas tran snp find v(xdut.sumn) at=60523.75n
meas tran cmp find v(xdut.cmfb) at=60523.75n
meas tran ocp find ocm          at=58570.625n
meas tran odp find vod          at=58570.625n
meas tran spm find v(xdut.sump) at=89820.625n
meas tran snm find v(xdut.sumn) at=89820.625n
meas tran cmm find v(xdut.cmfb) at=89820.625n
meas tran ocn find ocm          at=87867.5n
meas tran odm find vod          at=87867.5n

* -----------------------------------------------------------------------------
* Held operating points
* -----------------------------------------------------------------------------
let want_sp = sp2
let want_sn = sn2
let want_cm = cm2
.include hold.inc
let err = abs((v(x1p) + v(x1n))/2 - {$settled}.oc2)*1000
set held2 = $curplot

* -----------------------------------------------------------------------------
* DC gain at +0.4 V and -0.4 V per output
* -----------------------------------------------------------------------------
* The common mode is held at each point, and the hold of sump is swept around
* its value. The slope is fitted over +-10 uV of the point where x1 crosses
* +-0.8 V, which averages out the solver's tolerance.
setplot $settled
let want_sp = spp
let want_sn = snp
let want_cm = cmp
.include hold.inc
let err = abs((v(x1p) + v(x1n))/2 - {$settled}.ocp)*1000
set heldp = $curplot
setplot $settled
let lo = hsp - 150u
let hi = hsp + 150u
dc vhsp $&lo $&hi 75u
let vod = v(x1p) - v(x1n)
meas dc cross when vod=0.8
set coarse = $curplot
setplot $settled
let lo = {$coarse}.cross - 10u
let hi = {$coarse}.cross + 10u
dc vhsp $&lo $&hi 2u
let vod = v(x1p) - v(x1n)
let dx = v(hsp) - mean(v(hsp))
let dy = vod - mean(vod)
let gain = abs(mean(dx*dy)/mean(dx*dx))
set gpos = $curplot

setplot $settled
let want_sp = spm
let want_sn = snm
let want_cm = cmm
.include hold.inc
let err = abs((v(x1p) + v(x1n))/2 - {$settled}.ocn)*1000
set heldm = $curplot
setplot $settled
let lo = hsp - 150u
let hi = hsp + 150u
dc vhsp $&lo $&hi 75u
let vod = v(x1p) - v(x1n)
meas dc cross when vod=-0.8
set coarse = $curplot
setplot $settled
let lo = {$coarse}.cross - 10u
let hi = {$coarse}.cross + 10u
dc vhsp $&lo $&hi 2u
let vod = v(x1p) - v(x1n)
let dx = v(hsp) - mean(v(hsp))
let dy = vod - mean(vod)
let gain = abs(mean(dx*dy)/mean(dx*dx))
set gneg = $curplot

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A held common mode more than 10 mV from the settled one means that a hold
* misses its net (an unlabelled net of a drawn integ1 becomes a new dangling
* node) or describes another operating point, so no gain is printed.
let zero_hold_mv     = {$held2}.err
let gain_hold_mv     = max({$heldp}.err, {$heldm}.err)
let cm_hold_error_mv = max(zero_hold_mv, gain_hold_mv)
let gain_db          = 20*log10(min({$gpos}.gain, {$gneg}.gain))
let ocm_settled_v    = {$settled}.oc2
let x1_high_v        = {$settled}.odp
let x1_low_v         = {$settled}.odm
print cm_hold_error_mv zero_hold_mv gain_hold_mv ocm_settled_v x1_high_v x1_low_v
if cm_hold_error_mv > 10
  echo "held common mode off by more than 10 mV: no gain"
else
  print gain_db
end
.endc

.end
