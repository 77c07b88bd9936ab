OTA 2 loaded gain and loop margins with held CMFB
* =============================================================================
* ota2.sp   OTA 2 in its integrating network, held CMFB
* =============================================================================

.param period = 1.953125u
.param scale  = 0.3333
.param step   = 0.2664

* -----------------------------------------------------------------------------
* Supply, references and bias
* -----------------------------------------------------------------------------
* Vdd feeds the OTA under test alone, so its current is the OTA's own.
Vdd     vdd     0       {vdd}
Vddr    vddr    0       {vdd}
Vcmsrc  vcmsrc  0       0.9
Rcm     vcmsrc  vcm     20
Ccm     vcm     0       100n
Vcmisrc vcmisrc 0       0.6
Rcmi    vcmisrc vcmi    20
Ccmi    vcmi    0       100n
Iib     vddr    ib      2u
Rib     vddr    ib      10meg
Iibr    vddr    ibr     2u
Ribr    vddr    ibr     10meg

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------
* The dc values hold ph2 for the operating point and the loop analyses; the
* control section swaps them to hold ph1.
Vph1    ph1s    0       dc 0     pulse(0 {vdd} 2n 2n 2n 960n {period})
Vph1b   ph1bs   0       dc {vdd} pulse({vdd} 0 2n 2n 2n 960n {period})
Vph2    ph2s    0       dc {vdd} pulse(0 {vdd} 980n 2n 2n 960n {period})
Vph2b   ph2bs   0       dc 0     pulse({vdd} 0 980n 2n 2n 960n {period})
Rph1    ph1s    ph1     200
Rph1b   ph1bs   ph1b    200
Rph2    ph2s    ph2     200
Rph2b   ph2bs   ph2b    200

* -----------------------------------------------------------------------------
* Bottom plates
* -----------------------------------------------------------------------------
* Two steps in ph2 of cycles 21 and 22 move the outputs to +0.4 V each side
* of VCM, and four opposite steps in cycles 31 to 34 move them to -0.4 V.
* The plates return to VCM in ph1, while the top plates sit on VCMI.
Vbp     bps     0       pwl(0 0.9
+ {21*period+1.1u} 0.9 {21*period+1.105u} {0.9-step} {22*period+0.1u} {0.9-step} {22*period+0.105u} 0.9
+ {22*period+1.1u} 0.9 {22*period+1.105u} {0.9-step} {23*period+0.1u} {0.9-step} {23*period+0.105u} 0.9
+ {31*period+1.1u} 0.9 {31*period+1.105u} {0.9+step} {32*period+0.1u} {0.9+step} {32*period+0.105u} 0.9
+ {32*period+1.1u} 0.9 {32*period+1.105u} {0.9+step} {33*period+0.1u} {0.9+step} {33*period+0.105u} 0.9
+ {33*period+1.1u} 0.9 {33*period+1.105u} {0.9+step} {34*period+0.1u} {0.9+step} {34*period+0.105u} 0.9
+ {34*period+1.1u} 0.9 {34*period+1.105u} {0.9+step} {35*period+0.1u} {0.9+step} {35*period+0.105u} 0.9)
Vbn     bns     0       pwl(0 0.9
+ {21*period+1.1u} 0.9 {21*period+1.105u} {0.9+step} {22*period+0.1u} {0.9+step} {22*period+0.105u} 0.9
+ {22*period+1.1u} 0.9 {22*period+1.105u} {0.9+step} {23*period+0.1u} {0.9+step} {23*period+0.105u} 0.9
+ {31*period+1.1u} 0.9 {31*period+1.105u} {0.9-step} {32*period+0.1u} {0.9-step} {32*period+0.105u} 0.9
+ {32*period+1.1u} 0.9 {32*period+1.105u} {0.9-step} {33*period+0.1u} {0.9-step} {33*period+0.105u} 0.9
+ {33*period+1.1u} 0.9 {33*period+1.105u} {0.9-step} {34*period+0.1u} {0.9-step} {34*period+0.105u} 0.9
+ {34*period+1.1u} 0.9 {34*period+1.105u} {0.9-step} {35*period+0.1u} {0.9-step} {35*period+0.105u} 0.9)
Rbp     bps     botp    500
Rbn     bns     botn    500

* -----------------------------------------------------------------------------
* Integrating network
* -----------------------------------------------------------------------------
* Cs2 and Ci2 as in integ2, with its top-plate switches. C2 of fsum and the
* seven flash comparator inputs load each output.
XCsp    topp    botp    sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03                                    $ Cs2, 250 fF
XCsn    topn    botn    sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCip    sump    outp    sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75                                    $ Ci2, 333 fF
XCin    sumn    outn    sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XMtp2   topp    ph2     sump    0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn2   topn    ph2     sumn    0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp1   topp    ph1     vcmi    0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn1   topn    ph1     vcmi    0     sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XClsp   outp    vcm     sky130_fd_pr__cap_mim_m3_1 W=7.10 L=7.10                                      $ flash3 inputs, 7 x 15 fF
XClsn   outn    vcm     sky130_fd_pr__cap_mim_m3_1 W=7.10 L=7.10
XClfp   outp    vcm     sky130_fd_pr__cap_mim_m3_1 W=7.60 L=7.60                                      $ fsum C2, 120 fF
XClfn   outn    vcm     sky130_fd_pr__cap_mim_m3_1 W=7.60 L=7.60
Cwsp    ginn    0       5f                                                                           $ wire load estimate, OTA input
Cwsn    ginp    0       5f                                                                           $ wire load estimate, OTA input
Cwop    outp    0       20f                                                                           $ wire load estimate, OTA output
Cwon    outn    0       20f                                                                           $ wire load estimate, OTA output

* -----------------------------------------------------------------------------
* OTA under test
* -----------------------------------------------------------------------------
* Vt and It break the differential loop at the OTA inputs (Tian). They carry
* no signal outside the loop analyses.
Xdut    vdd 0 ginp ginn outp outn vcm ib cmfb ph1 ph1b ph2 ph2b ota scale={scale}
Vtp     ginn    sump    dc 0 ac 0
Vtn     ginp    sumn    dc 0 ac 0
Itp     0       ginn    dc 0 ac 0
Itn     0       ginp    dc 0 ac 0

* -----------------------------------------------------------------------------
* Replica for the common-mode loop
* -----------------------------------------------------------------------------
* Every pin of the replica follows the OTA under test except cmfb. With the
* OTA's own cmfb driven, the replica's cmfb node gives the returned signal,
* loaded exactly as the broken node is.
Xrep    vddr 0 rinp rinn routp routn vcm ibr cmfbr ph1 ph1b ph2 ph2b ota scale={scale}
Erinp   rinp    0       ginp    0     1
Erinn   rinn    0       ginn    0     1
Eroutp  routp   0       outp    0     1
Eroutn  routn   0       outn    0     1

* -----------------------------------------------------------------------------
* Holds
* -----------------------------------------------------------------------------
* These nodes have no DC path. The sources start at VCMI and at the starting
* cmfb found below, and take the settled values before each DC and AC
* analysis.
Vhsp    hsp     0       dc 0.6
Vhsn    hsn     0       dc 0.6
Vhcm    hcm     0       dc 0.6 ac 0
Vhrep   hrep    0       dc 0.6
Rhsp    hsp     sump    1g
Rhsn    hsn     sumn    1g
Rhcm    hcm     cmfb    1g
Rhrep   hrep    cmfbr   1g

* -----------------------------------------------------------------------------
* Starting point
* -----------------------------------------------------------------------------
* An ideal common-mode loop, connected only for a first operating point,
* finds the cmfb voltage the settling run starts from.
Eini    eini    0       vol='v(ib) + 50*((v(outp) + v(outn))/2 - 0.9)'
Rini    eini    cmfb    1e15

.control
save v(vdd) v(outp) v(outn) v(sump) v(sumn) v(ginn) v(cmfb) v(cmfbr) v(xdut.tail) vtp#branch vdd#branch

* -----------------------------------------------------------------------------
* Clocked settling
* -----------------------------------------------------------------------------
* Read at the end of ph2 of cycle 19 and of ph1 of cycle 20, then at the
* +0.4 V and -0.4 V points late in ph2. A 1 Gohm pull to a poor starting
* guess would drift cmfb during ph2, and the output current of that drift
* reads as a common-mode offset of tens of mV.
alter rini = 1
op
let start = v(cmfb)
alter @vhcm[dc]  = start
alter @vhrep[dc] = start
alter rini = 1e15
tran 2n 87.890625u
set settled = $curplot
let ocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
meas tran sp2  find v(sump)  at=39044.375n
meas tran sn2  find v(sumn)  at=39044.375n
meas tran cm2  find v(cmfb)  at=39044.375n
meas tran rp2  find v(cmfbr) at=39044.375n
meas tran oc2  find ocm      at=39044.375n
meas tran sp1  find v(sump)  at=40017.5n
meas tran sn1  find v(sumn)  at=40017.5n
meas tran cm1  find v(cmfb)  at=40017.5n
meas tran rp1  find v(cmfbr) at=40017.5n
meas tran oc1  find ocm      at=40017.5n
meas tran spp  find v(sump)  at=60528.75n
meas tran snp  find v(sumn)  at=60528.75n
meas tran cmp  find v(cmfb)  at=60528.75n
meas tran odp  find vod      at=60528.75n
meas tran spm  find v(sump)  at=87872.5n
meas tran snm  find v(sumn)  at=87872.5n
meas tran cmm  find v(cmfb)  at=87872.5n
meas tran odm  find vod      at=87872.5n
meas tran idd  avg i(vdd)    from=37109.375n to=39062.5n
meas tran vsup find v(vdd)   at=1u

* -----------------------------------------------------------------------------
* Held operating point and loops in ph2
* -----------------------------------------------------------------------------
* Junction leakage flows through the 1 Gohm holds and would move cmfb by
* millivolts, which the common-mode gain turns into hundreds. Each source is
* therefore corrected eight times until its node sits at the settled value.
let hsp = sp2
let hsn = sn2
let hcm = cm2
let hrp = rp2
repeat 8
  alter @vhsp[dc] = hsp
  alter @vhsn[dc] = hsn
  alter @vhcm[dc] = hcm
  alter @vhrep[dc] = hrp
  op
  set held = $curplot
  let dhsp = {$settled}.sp2 - v(sump)
  let dhsn = {$settled}.sn2 - v(sumn)
  let dhcm = {$settled}.cm2 - v(cmfb)
  let dhrp = {$settled}.rp2 - v(cmfbr)
  setplot $settled
  let hsp = hsp + {$held}.dhsp
  let hsn = hsn + {$held}.dhsn
  let hcm = hcm + {$held}.dhcm
  let hrp = hrp + {$held}.dhrp
end
alter @vhsp[dc] = hsp
alter @vhsn[dc] = hsn
alter @vhcm[dc] = hcm
alter @vhrep[dc] = hrp
op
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
alter @vph1[dc]  = vsup
alter @vph1b[dc] = 0
alter @vph2[dc]  = 0
alter @vph2b[dc] = vsup
let hsp = sp1
let hsn = sn1
let hcm = cm1
let hrp = rp1
repeat 8
  alter @vhsp[dc] = hsp
  alter @vhsn[dc] = hsn
  alter @vhcm[dc] = hcm
  alter @vhrep[dc] = hrp
  op
  set held = $curplot
  let dhsp = {$settled}.sp1 - v(sump)
  let dhsn = {$settled}.sn1 - v(sumn)
  let dhcm = {$settled}.cm1 - v(cmfb)
  let dhrp = {$settled}.rp1 - v(cmfbr)
  setplot $settled
  let hsp = hsp + {$held}.dhsp
  let hsn = hsn + {$held}.dhsn
  let hcm = hcm + {$held}.dhcm
  let hrp = hrp + {$held}.dhrp
end
alter @vhsp[dc] = hsp
alter @vhsn[dc] = hsn
alter @vhcm[dc] = hcm
alter @vhrep[dc] = hrp
op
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
* value and the slope is read where the output crosses +-0.8 V.
setplot $settled
alter @vph1[dc]  = 0
alter @vph1b[dc] = vsup
alter @vph2[dc]  = vsup
alter @vph2b[dc] = 0
let hsp = spp
let hsn = snp
let hcm = cmp
repeat 8
  alter @vhsp[dc] = hsp
  alter @vhsn[dc] = hsn
  alter @vhcm[dc] = hcm
  op
  set held = $curplot
  let dhsp = {$settled}.spp - v(sump)
  let dhsn = {$settled}.snp - v(sumn)
  let dhcm = {$settled}.cmp - v(cmfb)
  setplot $settled
  let hsp = hsp + {$held}.dhsp
  let hsn = hsn + {$held}.dhsn
  let hcm = hcm + {$held}.dhcm
end
alter @vhsp[dc] = hsp
alter @vhsn[dc] = hsn
alter @vhcm[dc] = hcm
let lo = hsp - 300u
let hi = hsp + 300u
dc vhsp $&lo $&hi 0.5u
let vod = v(outp) - v(outn)
let gsl = abs(deriv(vod))
meas dc gain find gsl when vod=0.8
set gpos = $curplot

setplot $settled
let hsp = spm
let hsn = snm
let hcm = cmm
repeat 8
  alter @vhsp[dc] = hsp
  alter @vhsn[dc] = hsn
  alter @vhcm[dc] = hcm
  op
  set held = $curplot
  let dhsp = {$settled}.spm - v(sump)
  let dhsn = {$settled}.snm - v(sumn)
  let dhcm = {$settled}.cmm - v(cmfb)
  setplot $settled
  let hsp = hsp + {$held}.dhsp
  let hsn = hsn + {$held}.dhsn
  let hcm = hcm + {$held}.dhcm
end
alter @vhsp[dc] = hsp
alter @vhsn[dc] = hsn
alter @vhcm[dc] = hcm
let lo = hsp - 300u
let hi = hsp + 300u
dc vhsp $&lo $&hi 0.5u
let vod = v(outp) - v(outn)
let gsl = abs(deriv(vod))
meas dc gain find gsl when vod=-0.8
set gneg = $curplot

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A held common mode more than 10 mV from the settled one means the held
* analyses describe another operating point, so every figure is failed.
let gain_db          = 20*log10(min({$gpos}.gain, {$gneg}.gain))
let pm_dm_deg        = 180 + {$loopdm2}.phase
let pm_cm_deg        = 180 + {$loopcm2}.phase
let pm_dm_ph1_deg    = 180 + {$loopdm1}.phase
let pm_cm_ph1_deg    = 180 + {$loopcm1}.phase
let tail_vds_v       = {$held2}.tail_vds
let cm_hold_error_mv = max({$held2}.err, {$held1}.err)
let ocm_settled_v    = {$settled}.oc2
let idd_ua           = -{$settled}.idd*1e6
let ugf_dm_mhz       = {$loopdm2}.ugf/1e6
let ugf_cm_mhz       = {$loopcm2}.ugf/1e6
if cm_hold_error_mv > 10
  let gain_db       = 0
  let pm_dm_deg     = 0
  let pm_cm_deg     = 0
  let pm_dm_ph1_deg = 0
  let pm_cm_ph1_deg = 0
end
print gain_db pm_dm_deg pm_cm_deg pm_dm_ph1_deg pm_cm_ph1_deg tail_vds_v cm_hold_error_mv
print ocm_settled_v idd_ua ugf_dm_mhz ugf_cm_mhz
.endc

.end
