* =============================================================================
* model_ota.inc   Held DC transfer of an OTA for the model
* =============================================================================
* Control code for a deck built on ota_sources.inc and ota_network.inc. The
* OTA settles in its clocked network, is held late in the ph2 of cycle 19,
* before the bottom-plate steps (outputs at VCM), and one input is swept far
* enough to reach both clip levels. A hold at the stepped points of the OTA
* benches left one mismatch sample's outputs beyond their swing.
save v(vdd) v(outp) v(outn) v(sump) v(sumn) v(cmfb) v(cmfbr) v(hsp)
set net_sp = sump
set net_sn = sumn
set net_cm = cmfb
set net_rp = cmfbr
set replica

* -----------------------------------------------------------------------------
* Clocked settling
* -----------------------------------------------------------------------------
alter rini = 1
op
let start = v(cmfb)
alter @vhcm[dc]  = start
alter @vhrep[dc] = start
alter rini = 1e15
tran 10n 40u
set settled = $curplot
meas tran vsup find v(vdd)   at=1u
meas tran spp find v(sump)  at=39039.375n
meas tran snp find v(sumn)  at=39039.375n
meas tran cmp find v(cmfb)  at=39039.375n
meas tran rpp find v(cmfbr) at=39039.375n

* -----------------------------------------------------------------------------
* Held transfer
* -----------------------------------------------------------------------------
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
setplot $settled
let lo = hsp - 2m
let hi = hsp + 2m
dc vhsp $&lo $&hi 5u
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota_dc.dat vod
