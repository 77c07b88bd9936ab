* =============================================================================
* integ1.spice   First integrator with the three shared DAC units
* =============================================================================

.subckt integ1 vdd vss inp inn vrefp vrefn vcm vcmi ib rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d1 d2 d3 x1p x1n

* -----------------------------------------------------------------------------
* Amplifier and integrating capacitors
* -----------------------------------------------------------------------------
* The p-side units feed the OTA's inverting input, so x1p rises with inp.
Xota    vdd vss sumn sump x1p x1n vcm ib cmfb ph1 ph1b ph2 ph2b ota scale=1
* Ci1 is six units equal to the sampling units, so c1 = 3/6 holds to the
* units' matching, and all nine units of a side share one array.
XCip1   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75                                     $ Ci1, six 333 fF units
XCip2   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCip3   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCip4   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCip5   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCip6   sump    x1p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin1   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin2   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin3   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin4   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin5   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCin6   sumn    x1n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* The PMOS half conducts while the outputs still sit near vdd after power-up,
* before the CMFB has pulled them down.
XMrp    sump    rst     x1p     vss   sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at 0.9 V at ss
XMrpp   sump    rstb    x1p     vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn    sumn    rst     x1n     vss   sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp   sumn    rstb    x1n     vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbn   rstb    rst     vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrbp   rstb    rst     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Shared units, p side
* -----------------------------------------------------------------------------
* Three separate 333 fF units share one top plate. Each bottom plate has its
* own input gate and its own pair of reference switches. Both reference
* switches have about 1 kohm, because a slower PMOS let the bottom plates' common
* mode dip by 0.4 V at each ph2 start, and x1 with it.
XCp1    topp    botp1   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75                                     $ 333 fF unit
XCp2    topp    botp2   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCp3    topp    botp3   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XMtp1   topp    ph1e    vcmi    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp2   topp    ph2e    sump    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shared by the three units
XMip1n  inp     ph1     botp1   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt gate, under 4 kohm at ss and -20 C
XMip1p  inp     ph1b    botp1   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip2n  inp     ph1     botp2   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip2p  inp     ph1b    botp2   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip3n  inp     ph1     botp3   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip3p  inp     ph1b    botp3   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhp1   vrefp   hib1    botp1   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.65 V, PMOS only, on-resistance of the NMOS
XMlp1   vrefn   lo1     botp1   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.15 V, NMOS only
XMhp2   vrefp   hib2    botp2   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp2   vrefn   lo2     botp2   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp3   vrefp   hib3    botp3   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp3   vrefn   lo3     botp3   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Shared units, n side
* -----------------------------------------------------------------------------
* The references are swapped, so unit k goes to VREFN when dk is high.
XCn1    topn    botn1   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75                                     $ 333 fF unit
XCn2    topn    botn2   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XCn3    topn    botn3   sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75
XMtn1   topn    ph1e    vcmi    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn2   topn    ph2e    sumn    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1n  inn     ph1     botn1   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1p  inn     ph1b    botn1   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin2n  inn     ph1     botn2   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2p  inn     ph1b    botn2   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin3n  inn     ph1     botn3   vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin3p  inn     ph1b    botn3   vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhn1   vrefp   lob1    botn1   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln1   vrefn   hi1     botn1   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn2   vrefp   lob2    botn2   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln2   vrefn   hi2     botn2   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn3   vrefp   lob3    botn3   vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln3   vrefn   hi3     botn3   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* DAC gating
* -----------------------------------------------------------------------------
* Bit k drives its p-side unit through hibk = NAND(ph2, dk) and through
* lok = NOR(ph2b, dk), which is ph2 AND NOT dk. The n-side unit takes their
* inverses hik and lobk.
XGan1   hib1    ph2     nand1   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked pair at twice minimum
XGbn1   nand1   d1      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGap1   hib1    ph2     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGbp1   hib1    d1      vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGhn1   hi1     hib1    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGhp1   hi1     hib1    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGon1   lo1     ph2b    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGcn1   lo1     d1      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGop1   nor1    ph2b    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stacked pair at four times minimum
XGcp1   lo1     d1      nor1    vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XGln1   lob1    lo1     vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGlp1   lob1    lo1     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XGan2   hib2    ph2     nand2   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGbn2   nand2   d2      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGap2   hib2    ph2     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGbp2   hib2    d2      vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGhn2   hi2     hib2    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGhp2   hi2     hib2    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGon2   lo2     ph2b    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGcn2   lo2     d2      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGop2   nor2    ph2b    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XGcp2   lo2     d2      nor2    vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XGln2   lob2    lo2     vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGlp2   lob2    lo2     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XGan3   hib3    ph2     nand3   vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGbn3   nand3   d3      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGap3   hib3    ph2     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGbp3   hib3    d3      vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGhn3   hi3     hib3    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGhp3   hi3     hib3    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGon3   lo3     ph2b    vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGcn3   lo3     d3      vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGop3   nor3    ph2b    vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XGcp3   lo3     d3      nor3    vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XGln3   lob3    lo3     vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGlp3   lob3    lo3     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends integ1
