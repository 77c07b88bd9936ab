* =============================================================================
* integ2.spice   Second integrator, samples x1 with gain 3/4
* =============================================================================

.subckt integ2 vdd vss x1p x1n vcm vcmi ib rst ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb x2p x2n

* -----------------------------------------------------------------------------
* Amplifier and integrating capacitors
* -----------------------------------------------------------------------------
* A third of OTA 1's core current is enough for the 333 fF feedback network.
Xota    vdd vss sumn sump x2p x2n vcm ib cmfb ph1 ph1b ph2 ph2b ota scale=0.3333
XCip    sump    x2p     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75                                     $ Ci2, 333 fF
XCin    sumn    x2n     sky130_fd_pr__cap_mim_m3_1 W=12.75 L=12.75

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* The PMOS half conducts while the outputs still sit near vdd after power-up,
* before the CMFB has pulled them down.
XMrp    sump    rst     x2p     vss   sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at 0.9 V at ss
XMrpp   sump    rstb    x2p     vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn    sumn    rst     x2n     vss   sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp   sumn    rstb    x2n     vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrbn   rstb    rst     vss     vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrbp   rstb    rst     vdd     vdd   sky130_fd_pr__pfet_01v8     L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Sampling capacitors
* -----------------------------------------------------------------------------
* The bottom plates swing with x1 around 0.9 V, where standard gates are
* nearly off at ss and -20 C, so they get lvt transmission gates.
XCsp    topp    botp    sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03                                     $ Cs2, 250 fF
XCsn    topn    botn    sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XMtp1   topp    ph1e    vcmi    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp2   topp    ph2e    sump    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn1   topn    ph1e    vcmi    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtn2   topn    ph2e    sumn    vss   sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxpn   x1p     ph1     botp    vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxpp   x1p     ph1b    botp    vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxnn   x1n     ph1     botn    vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxnp   x1n     ph1b    botn    vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpn   vcm     ph2     botp    vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpp   vcm     ph2b    botp    vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcnn   vcm     ph2     botn    vss   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcnp   vcm     ph2b    botn    vdd   sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwsp    sump    vss     5f                                                                             $ wire load estimate, OTA input
Cwsn    sumn    vss     5f                                                                             $ wire load estimate, OTA input
Cwop    x2p     vss     20f                                                                            $ wire load estimate, OTA output
Cwon    x2n     vss     20f                                                                            $ wire load estimate, OTA output

.ends integ2
