* =============================================================================
* ota.spice   Folded-cascode OTA with switched-capacitor CMFB
* =============================================================================
* scale sets the core currents against the fixed 5 uA of bias branches.
* OTA 1 uses scale = 1 (tail 10 uA, 20 uA from vdd) and OTA 2 uses
* scale = 0.3333 (tail 3.3 uA, 10 uA from vdd).

.subckt ota vdd vss inp inn outp outn vcm ib cmfb ph1 ph1b ph2 ph2b params: scale=1

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* Every branch mirrors the 2 uA at ib. The cascode gates come from long
* diodes of small W/L, so the sinks keep about 0.3 V and the top sources
* about 0.25 V, which leaves each output 0.4 V of swing at ss and 1.71 V.
XMbs    ib      ib      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=5.33 nf=1 ad=1.55  as=1.55  pd=11.24 ps=11.24  $ sink replica at 2 uA
XMna    pz      ib      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=2.67 nf=1 ad=0.77  as=0.77  pd=5.92  ps=5.92   $ 1 uA each
XMnb    pc      ib      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=2.67 nf=1 ad=0.77  as=0.77  pd=5.92  ps=5.92
XMnt    pt      ib      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=2.67 nf=1 ad=0.77  as=0.77  pd=5.92  ps=5.92
XMps    pz      pz      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W=16   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ top source replica at 1 uA
XMpt    pt      pt      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W=8    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ tail replica at 1 uA
XMpcb   pc      pc      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W=1.7  nf=1 ad=0.49  as=0.49  pd=3.98  ps=3.98   $ sets the top sources' headroom
XMpn    nc      pz      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W=16   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 1 uA into the nc diode
XMncb   nc      nc      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=0.7  nf=1 ad=0.20  as=0.20  pd=1.98  ps=1.98   $ sets the sinks' headroom
XMpr    nr      pz      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W=16   nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 1 uA into the nr diode
XMnr    nr      nr      vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W=2.67 nf=1 ad=0.77  as=0.77  pd=5.92  ps=5.92   $ sink replica, CMFB reference, kept off ib

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* The pair's well is tied to the tail node, because a body at vdd would raise
* its threshold and leave the tail without headroom at ss and -20 C.
XMt     tail    pt      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W={80*scale} nf=1 ad={23.2*scale} as={23.2*scale} pd={2*(80*scale+0.29)} ps={2*(80*scale+0.29)}  $ 10 uA at pt density
XMi1    foldn   inp     tail    tail  sky130_fd_pr__pfet_01v8_lvt L=2   W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}  $ 80 um2 against flicker
XMi2    foldp   inn     tail    tail  sky130_fd_pr__pfet_01v8_lvt L=2   W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}

* -----------------------------------------------------------------------------
* Folded cascode
* -----------------------------------------------------------------------------
XMs1    foldp   cmfb    vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W={20*scale} nf=1 ad={5.8*scale}  as={5.8*scale}  pd={2*(20*scale+0.29)} ps={2*(20*scale+0.29)}  $ CMFB devices, 7.5 uA, low gm and 160 um2 against flicker
XMs2    foldn   cmfb    vss     vss   sky130_fd_pr__nfet_01v8_lvt L=8   W={20*scale} nf=1 ad={5.8*scale}  as={5.8*scale}  pd={2*(20*scale+0.29)} ps={2*(20*scale+0.29)}
XMc1    outp    nc      foldp   vss   sky130_fd_pr__nfet_01v8_lvt L=1.5 W={25*scale} nf=1 ad={7.25*scale} as={7.25*scale} pd={2*(25*scale+0.29)} ps={2*(25*scale+0.29)}  $ weak inversion, small Vdsat
XMc2    outn    nc      foldn   vss   sky130_fd_pr__nfet_01v8_lvt L=1.5 W={25*scale} nf=1 ad={7.25*scale} as={7.25*scale} pd={2*(25*scale+0.29)} ps={2*(25*scale+0.29)}
XMq1    outp    pc      topp    vdd   sky130_fd_pr__pfet_01v8_lvt L=1.5 W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}  $ weak inversion, small Vdsat
XMq2    outn    pc      topn    vdd   sky130_fd_pr__pfet_01v8_lvt L=1.5 W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}
XMp1    topp    pz      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}  $ 2.5 uA, lvt for low flicker
XMp2    topn    pz      vdd     vdd   sky130_fd_pr__pfet_01v8_lvt L=4   W={40*scale} nf=1 ad={11.6*scale} as={11.6*scale} pd={2*(40*scale+0.29)} ps={2*(40*scale+0.29)}

* -----------------------------------------------------------------------------
* Switched-capacitor CMFB
* -----------------------------------------------------------------------------
* The store caps take VCM - nr in ph2 and sit across the sense caps in ph1,
* so the output common mode settles at VCM plus cmfb - nr. The reference is a
* diode of its own, because the charge it takes each ph2 would upset pz
* through ib and drift the output common mode within the phase.
XCsp    outp    cmfb    sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51                                                       $ 150 fF sense
XCsn    outn    cmfb    sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51
XCtp    storep  gatep   sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92                                                       $ 100 fF store, 0.6 residue a cycle
XCtn    storen  gaten   sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMa1    outp    ph1     storep  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, common-mode charge only
XMa2    outp    ph1b    storep  vdd   sky130_fd_pr__pfet_01v8     L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa3    vcm     ph2     storep  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa4    vcm     ph2b    storep  vdd   sky130_fd_pr__pfet_01v8     L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa5    outn    ph1     storen  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa6    outn    ph1b    storen  vdd   sky130_fd_pr__pfet_01v8     L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa7    vcm     ph2     storen  vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa8    vcm     ph2b    storen  vdd   sky130_fd_pr__pfet_01v8     L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1    cmfb    ph1     gatep   vss   sky130_fd_pr__nfet_01v8     L=1    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long standard vt, little leakage when hot
XMb2    nr      ph2     gatep   vss   sky130_fd_pr__nfet_01v8     L=1    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3    cmfb    ph1     gaten   vss   sky130_fd_pr__nfet_01v8     L=1    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4    nr      ph2     gaten   vss   sky130_fd_pr__nfet_01v8     L=1    W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ota
