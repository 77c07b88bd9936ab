noise: input-referred noise estimate of the first integrator
* =============================================================================
* noise.sp   Noise of the ph2 network of integrator 1, held CMFB
* =============================================================================
* The network and its holds are those of ota1.sp. The holds make no noise,
* and the bottom plates carry a differential AC unit for the network gain.

.param period = 1.953125u
.param scale  = 1
.param step   = 0.4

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
* Cs1 and Ci1 as in integ1, with its top-plate switches. Cs2 of integ2 and
* C1 of fsum load each output.
XCsp    topp    botp    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21                                    $ Cs1, 1 pF
XCsn    topn    botn    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCip    sump    outp    sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47                                    $ Ci1, 2 pF
XCin    sumn    outn    sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
XMtp2   topp    ph2     sump    0     sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn2   topn    ph2     sumn    0     sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtp1   topp    ph1     vcmi    0     sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn1   topn    ph1     vcmi    0     sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XClsp   outp    vcm     sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03                                    $ Cs2, 250 fF
XClsn   outn    vcm     sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XClfp   outp    vcm     sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34                                      $ fsum C1, 180 fF
XClfn   outn    vcm     sky130_fd_pr__cap_mim_m3_1 W=9.34 L=9.34
Cwsp    ginn    0       10f                                                                           $ wire load estimate, OTA input
Cwsn    ginp    0       10f                                                                           $ wire load estimate, OTA input
Cwop    outp    0       20f                                                                           $ wire load estimate, OTA output
Cwon    outn    0       20f                                                                           $ wire load estimate, OTA output

* -----------------------------------------------------------------------------
* Sampling capacitance
* -----------------------------------------------------------------------------
* Three units of integ1, read by AC at this corner for the ph1 kT/C term.
Vcs     csx     0       dc 0 ac 0
XCu1    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCu2    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCu3    csx     0       sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75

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
Rhsp    hsp     sump    1g noisy=0
Rhsn    hsn     sumn    1g noisy=0
Rhcm    hcm     cmfb    1g noisy=0
Rhrep   hrep    cmfbr   1g noisy=0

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

* -----------------------------------------------------------------------------
* Gain and noise of the ph2 network
* -----------------------------------------------------------------------------
alter @vbp[acmag]   = 0.5
alter @vbn[acmag]   = 0.5
alter @vbn[acphase] = 180
alter @vcs[acmag]   = 1
save all
ac dec 20 10 100meg
set gainplot = $curplot
let gain = mag(v(outp) - v(outn))
let sampling_cap = mag(i(vcs))/(2*pi*frequency)
alter @vcs[acmag]   = 0
noise v(outp,outn) vbp dec 20 10 100meg
setplot previous
let density = onoise_spectrum
let gain = {$gainplot}.gain
let sampling_cap = real({$gainplot}.sampling_cap)
set wr_singlescale
set wr_vecnames
wrdata noise.dat density gain sampling_cap
let cm_hold_error_mv = {$held2}.err
let tail_vds_v = {$held2}.tail_vds
print cm_hold_error_mv tail_vds_v
.endc
.end
