* =============================================================================
* ota_loops.inc   Settling, held loops and gain of an OTA bench
* =============================================================================
* Control code for a deck built on ota_sources.inc and ota_network.inc.

save v(vdd) v(outp) v(outn) v(sump) v(sumn) v(ginn) v(cmfb) v(cmfbr) v(hsp) v(xdut.tail) vtp#branch vdd#branch
set net_sp = sump
set net_sn = sumn
set net_cm = cmfb
set net_rp = cmfbr
set replica

* -----------------------------------------------------------------------------
* Clocked settling
* -----------------------------------------------------------------------------
* Read 7 ns before the ph2e fall of cycle 19 and 9 ns before the ph1e fall of
* cycle 20, then at the +0.4 V and -0.4 V points late in ph2. A 1 Gohm pull to
* a poor starting guess would drift cmfb during ph2, and the output current of
* that drift reads as a common-mode offset of tens of mV.
*
* The gain points are held from the end of a ph2 stretched by one period, and
* their held common mode is compared with the clocked one 7 ns before the
* normal ph2e fall (cycles 30 and 45). At ss the flash load leaves cmfb about
* 8 uV short of its settled value at that instant, which the held common-mode
* gain of about 4000 turns into 10 to 30 mV.
alter rini = 1
op
let start = v(cmfb)
alter @vhcm[dc]  = start
alter @vhrep[dc] = start
alter rini = 1e15
tran 10n 91.796875u
set settled = $curplot
let ocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
meas tran sp2  find v(sump)  at=39039.375n
meas tran sn2  find v(sumn)  at=39039.375n
meas tran cm2  find v(cmfb)  at=39039.375n
meas tran rp2  find v(cmfbr) at=39039.375n
meas tran oc2  find ocm      at=39039.375n
meas tran sp1  find v(sump)  at=40012.5n
meas tran sn1  find v(sumn)  at=40012.5n
meas tran cm1  find v(cmfb)  at=40012.5n
meas tran rp1  find v(cmfbr) at=40012.5n
meas tran oc1  find ocm      at=40012.5n
meas tran spp  find v(sump)  at=62476.875n
meas tran snp  find v(sumn)  at=62476.875n
meas tran cmp  find v(cmfb)  at=62476.875n
meas tran rpp  find v(cmfbr) at=62476.875n
meas tran ocp  find ocm      at=60523.75n
meas tran odp  find vod      at=60523.75n
meas tran ocpl find ocm      at=62476.875n
meas tran spm  find v(sump)  at=91773.75n
meas tran snm  find v(sumn)  at=91773.75n
meas tran cmm  find v(cmfb)  at=91773.75n
meas tran rpm  find v(cmfbr) at=91773.75n
meas tran ocn  find ocm      at=89820.625n
meas tran odm  find vod      at=89820.625n
meas tran ocnl find ocm      at=91773.75n
meas tran idd  avg i(vdd)    from=37109.375n to=39062.5n
meas tran vsup find v(vdd)   at=1u

* -----------------------------------------------------------------------------
* Held operating point and loops in ph2
* -----------------------------------------------------------------------------
let want_sp = sp2
let want_sn = sn2
let want_cm = cm2
let want_rp = rp2
.include hold.inc
set held2 = $curplot
let tail_vds = v(vdd) - v(xdut.tail)
let err      = abs((v(outp) + v(outn))/2 - {$settled}.oc2)*1000

alter @vtp[acmag]   = 1
alter @vtn[acmag]   = 1
alter @vtn[acphase] = 180
ac dec 20 10k 1g
set volt = $curplot
let tv = -v(sump)/v(ginn)
alter @vtp[acmag]   = 0
alter @vtn[acmag]   = 0
alter @itp[acmag]   = 1
alter @itn[acmag]   = 1
alter @itn[acphase] = 180
ac dec 20 10k 1g
set loopdm2 = $curplot
let ti  = i(vtp)/(1 - i(vtp))
let tdm = ({$volt}.tv*ti - 1)/({$volt}.tv + ti + 2)
let tdb = db(tdm)
let tph = cph(tdm)*180/pi
meas ac ugf when tdb=0
meas ac phase find tph at=ugf
alter @itp[acmag]   = 0
alter @itn[acmag]   = 0

alter rhcm = 1
alter @vhcm[acmag] = 1
ac dec 20 10k 1g
set loopcm2 = $curplot
let tcm = -v(cmfbr)/v(cmfb)
let tdb = db(tcm)
let tph = cph(tcm)*180/pi
meas ac ugf when tdb=0
meas ac phase find tph at=ugf
alter @vhcm[acmag] = 0
alter rhcm = 1g

* -----------------------------------------------------------------------------
* Held operating point and loops in ph1
* -----------------------------------------------------------------------------
setplot $settled
alter @vph1[dc]   = vsup
alter @vph1b[dc]  = 0
alter @vph1e[dc]  = vsup
alter @vph1eb[dc] = 0
alter @vph2[dc]   = 0
alter @vph2b[dc]  = vsup
alter @vph2e[dc]  = 0
alter @vph2eb[dc] = vsup
let want_sp = sp1
let want_sn = sn1
let want_cm = cm1
let want_rp = rp1
.include hold.inc
set held1 = $curplot
let err = abs((v(outp) + v(outn))/2 - {$settled}.oc1)*1000

alter @vtp[acmag]   = 1
alter @vtn[acmag]   = 1
ac dec 20 10k 1g
set volt = $curplot
let tv = -v(sump)/v(ginn)
alter @vtp[acmag]   = 0
alter @vtn[acmag]   = 0
alter @itp[acmag]   = 1
alter @itn[acmag]   = 1
ac dec 20 10k 1g
set loopdm1 = $curplot
let ti  = i(vtp)/(1 - i(vtp))
let tdm = ({$volt}.tv*ti - 1)/({$volt}.tv + ti + 2)
let tdb = db(tdm)
let tph = cph(tdm)*180/pi
meas ac ugf when tdb=0
meas ac phase find tph at=ugf
alter @itp[acmag]   = 0
alter @itn[acmag]   = 0

alter rhcm = 1
alter @vhcm[acmag] = 1
ac dec 20 10k 1g
set loopcm1 = $curplot
let tcm = -v(cmfbr)/v(cmfb)
let tdb = db(tcm)
let tph = cph(tcm)*180/pi
meas ac ugf when tdb=0
meas ac phase find tph at=ugf
alter @vhcm[acmag] = 0
alter rhcm = 1g

* -----------------------------------------------------------------------------
* DC gain at +0.4 V and -0.4 V per output
* -----------------------------------------------------------------------------
* The common mode is held as above. One input is then swept around its held
* value, and the slope is fitted over +-10 uV of the point where the output
* crosses +-0.8 V, which averages out the solver's tolerance.
setplot $settled
alter @vph1[dc]   = 0
alter @vph1b[dc]  = vsup
alter @vph1e[dc]  = 0
alter @vph1eb[dc] = vsup
alter @vph2[dc]   = vsup
alter @vph2b[dc]  = 0
alter @vph2e[dc]  = vsup
alter @vph2eb[dc] = 0
let want_sp = spp
let want_sn = snp
let want_cm = cmp
let want_rp = rpp
.include hold.inc
set heldp = $curplot
let err = abs((v(outp) + v(outn))/2 - {$settled}.ocp)*1000
setplot $settled
let lo = hsp - 150u
let hi = hsp + 150u
dc vhsp $&lo $&hi 75u
let vod = v(outp) - v(outn)
meas dc cross when vod=0.8
set coarse = $curplot
setplot $settled
let lo = {$coarse}.cross - 10u
let hi = {$coarse}.cross + 10u
dc vhsp $&lo $&hi 2u
let vod = v(outp) - v(outn)
let dx = v(hsp) - mean(v(hsp))
let dy = vod - mean(vod)
let gain = abs(mean(dx*dy)/mean(dx*dx))
set gpos = $curplot

setplot $settled
let want_sp = spm
let want_sn = snm
let want_cm = cmm
let want_rp = rpm
.include hold.inc
set heldm = $curplot
let err = abs((v(outp) + v(outn))/2 - {$settled}.ocn)*1000
setplot $settled
let lo = hsp - 150u
let hi = hsp + 150u
dc vhsp $&lo $&hi 75u
let vod = v(outp) - v(outn)
meas dc cross when vod=-0.8
set coarse = $curplot
setplot $settled
let lo = {$coarse}.cross - 10u
let hi = {$coarse}.cross + 10u
dc vhsp $&lo $&hi 2u
let vod = v(outp) - v(outn)
let dx = v(hsp) - mean(v(hsp))
let dy = vod - mean(vod)
let gain = abs(mean(dx*dy)/mean(dx*dx))
set gneg = $curplot

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A held common mode more than 10 mV from the settled one means that a held
* analysis describes another operating point, so the figures that rest on it
* are failed: the gain and the ph2 margins on the ph2 holds, the ph1 margins
* on the ph1 hold.
let gain_db          = 20*log10(min({$gpos}.gain, {$gneg}.gain))
let pm_dm_deg        = 180 + {$loopdm2}.phase
let pm_cm_deg        = 180 + {$loopcm2}.phase
let pm_dm_ph1_deg    = 180 + {$loopdm1}.phase
let pm_cm_ph1_deg    = 180 + {$loopcm1}.phase
let tail_vds_v       = {$held2}.tail_vds
let ph2_hold_mv      = {$held2}.err
let ph1_hold_mv      = {$held1}.err
let cm_hold_error_mv = max(ph2_hold_mv, ph1_hold_mv)
let gain_hold_mv     = max({$heldp}.err, {$heldm}.err)
let ocm_settled_v    = {$settled}.oc2
let idd_ua           = -{$settled}.idd*1e6
let ugf_dm_mhz       = {$loopdm2}.ugf/1e6
let ugf_cm_mhz       = {$loopcm2}.ugf/1e6
if ph2_hold_mv > 10
  let gain_db   = 0
  let pm_dm_deg = 0
  let pm_cm_deg = 0
end
if ph1_hold_mv > 10
  let pm_dm_ph1_deg = 0
  let pm_cm_ph1_deg = 0
end
if gain_hold_mv > 10
  let gain_db = 0
end
print gain_db pm_dm_deg pm_cm_deg pm_dm_ph1_deg pm_cm_ph1_deg tail_vds_v cm_hold_error_mv
print ph2_hold_mv ph1_hold_mv gain_hold_mv ocm_settled_v idd_ua ugf_dm_mhz ugf_cm_mhz
