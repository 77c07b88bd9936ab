* =============================================================================
* ota_network.inc   OTA under test in a copy of its integrator
* =============================================================================
* Needs the parameters period, scale and step, the unit sides and counts
* cs_side, cs_units, ci_side and ci_units, the top-plate switch widths top1_w
* (ph1e) and top2_w (ph2e), and the wire loads sum_wire, top_wire and
* out_wire of the integrator.

* -----------------------------------------------------------------------------
* Bottom plates
* -----------------------------------------------------------------------------
* Two steps in ph2 of cycles 21 and 22 move the outputs to +0.4 V each side
* of VCM, and four opposite steps in cycles 32 to 35 move them to -0.4 V.
* The plates return to VCM in ph1, while the top plates sit on VCMI.
Vbp     bps     0       pwl(0 0.9
+ {21*period+1.1u} 0.9 {21*period+1.105u} {0.9-step} {22*period+0.1u} {0.9-step} {22*period+0.105u} 0.9
+ {22*period+1.1u} 0.9 {22*period+1.105u} {0.9-step} {23*period+0.1u} {0.9-step} {23*period+0.105u} 0.9
+ {32*period+1.1u} 0.9 {32*period+1.105u} {0.9+step} {33*period+0.1u} {0.9+step} {33*period+0.105u} 0.9
+ {33*period+1.1u} 0.9 {33*period+1.105u} {0.9+step} {34*period+0.1u} {0.9+step} {34*period+0.105u} 0.9
+ {34*period+1.1u} 0.9 {34*period+1.105u} {0.9+step} {35*period+0.1u} {0.9+step} {35*period+0.105u} 0.9
+ {35*period+1.1u} 0.9 {35*period+1.105u} {0.9+step} {36*period+0.1u} {0.9+step} {36*period+0.105u} 0.9)
Vbn     bns     0       pwl(0 0.9
+ {21*period+1.1u} 0.9 {21*period+1.105u} {0.9+step} {22*period+0.1u} {0.9+step} {22*period+0.105u} 0.9
+ {22*period+1.1u} 0.9 {22*period+1.105u} {0.9+step} {23*period+0.1u} {0.9+step} {23*period+0.105u} 0.9
+ {32*period+1.1u} 0.9 {32*period+1.105u} {0.9-step} {33*period+0.1u} {0.9-step} {33*period+0.105u} 0.9
+ {33*period+1.1u} 0.9 {33*period+1.105u} {0.9-step} {34*period+0.1u} {0.9-step} {34*period+0.105u} 0.9
+ {34*period+1.1u} 0.9 {34*period+1.105u} {0.9-step} {35*period+0.1u} {0.9-step} {35*period+0.105u} 0.9
+ {35*period+1.1u} 0.9 {35*period+1.105u} {0.9-step} {36*period+0.1u} {0.9-step} {36*period+0.105u} 0.9)
Rbp     bps     botp    500
Rbn     bns     botn    500

* -----------------------------------------------------------------------------
* Stretched ph2 at the gain points
* -----------------------------------------------------------------------------
* The ph2 of cycles 30 and 45 lasts one period longer, with ph1 and the next
* decision left out, so that the gain points are held from a settled state.
* The phase sources keep running, and each current below fills one source's
* gap through its 200 ohm (vdd/200 moves the node by vdd).
Iph1    ph1     0       pwl(0 0
+ {31*period+2n} 0 {31*period+4n} {vdd/200} {31*period+964n} {vdd/200} {31*period+966n} 0
+ {46*period+2n} 0 {46*period+4n} {vdd/200} {46*period+964n} {vdd/200} {46*period+966n} 0)
Iph1b   0       ph1b    pwl(0 0
+ {31*period+2n} 0 {31*period+4n} {vdd/200} {31*period+964n} {vdd/200} {31*period+966n} 0
+ {46*period+2n} 0 {46*period+4n} {vdd/200} {46*period+964n} {vdd/200} {46*period+966n} 0)
Iph1e   ph1e    0       pwl(0 0
+ {31*period+2n} 0 {31*period+4n} {vdd/200} {31*period+959n} {vdd/200} {31*period+961n} 0
+ {46*period+2n} 0 {46*period+4n} {vdd/200} {46*period+959n} {vdd/200} {46*period+961n} 0)
Iph1eb  0       ph1eb   pwl(0 0
+ {31*period+2n} 0 {31*period+4n} {vdd/200} {31*period+959n} {vdd/200} {31*period+961n} 0
+ {46*period+2n} 0 {46*period+4n} {vdd/200} {46*period+959n} {vdd/200} {46*period+961n} 0)
Iph2    0       ph2     pwl(0 0
+ {30*period+1942n} 0 {30*period+1944n} {vdd/200} {31*period+980n} {vdd/200} {31*period+982n} 0
+ {45*period+1942n} 0 {45*period+1944n} {vdd/200} {46*period+980n} {vdd/200} {46*period+982n} 0)
Iph2b   ph2b    0       pwl(0 0
+ {30*period+1942n} 0 {30*period+1944n} {vdd/200} {31*period+980n} {vdd/200} {31*period+982n} 0
+ {45*period+1942n} 0 {45*period+1944n} {vdd/200} {46*period+980n} {vdd/200} {46*period+982n} 0)
Iph2e   0       ph2e    pwl(0 0
+ {30*period+1937n} 0 {30*period+1939n} {vdd/200} {31*period+980n} {vdd/200} {31*period+982n} 0
+ {45*period+1937n} 0 {45*period+1939n} {vdd/200} {46*period+980n} {vdd/200} {46*period+982n} 0)
Iph2eb  ph2eb   0       pwl(0 0
+ {30*period+1937n} 0 {30*period+1939n} {vdd/200} {31*period+980n} {vdd/200} {31*period+982n} 0
+ {45*period+1937n} 0 {45*period+1939n} {vdd/200} {46*period+980n} {vdd/200} {46*period+982n} 0)
Ilat    0       lat     pwl(0 0
+ {30*period+1945n} 0 {30*period+1947n} {vdd/200} {31*period+959n} {vdd/200} {31*period+961n} 0
+ {45*period+1945n} 0 {45*period+1947n} {vdd/200} {46*period+959n} {vdd/200} {46*period+961n} 0)

* -----------------------------------------------------------------------------
* Integrating network
* -----------------------------------------------------------------------------
* The units of each capacitor are one instance with m, which is exact for the
* capacitance and shares their mismatch draw.
XCsp    topp    botp    sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side} m={cs_units}
XCsn    topn    botn    sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side} m={cs_units}
XCip    sump    outp    sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side} m={ci_units}
XCin    sumn    outn    sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side} m={ci_units}
XMtp1   topp    ph1e    vcmi    0     sky130_fd_pr__nfet_01v8     L=0.15 W={top1_w} nf=1 ad={0.29*top1_w} as={0.29*top1_w} pd={2*(top1_w+0.29)} ps={2*(top1_w+0.29)}
XMtn1   topn    ph1e    vcmi    0     sky130_fd_pr__nfet_01v8     L=0.15 W={top1_w} nf=1 ad={0.29*top1_w} as={0.29*top1_w} pd={2*(top1_w+0.29)} ps={2*(top1_w+0.29)}
XMtp2   topp    ph2e    sump    0     sky130_fd_pr__nfet_01v8     L=0.15 W={top2_w} nf=1 ad={0.29*top2_w} as={0.29*top2_w} pd={2*(top2_w+0.29)} ps={2*(top2_w+0.29)}
XMtn2   topn    ph2e    sumn    0     sky130_fd_pr__nfet_01v8     L=0.15 W={top2_w} nf=1 ad={0.29*top2_w} as={0.29*top2_w} pd={2*(top2_w+0.29)} ps={2*(top2_w+0.29)}
XMrp    sump    0       outp    0     sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reset switches, off
XMrpp   sump    vdd     outp    vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn    sumn    0       outn    0     sky130_fd_pr__nfet_01v8_lvt L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrnp   sumn    vdd     outn    vdd   sky130_fd_pr__pfet_01v8     L=0.5  W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwsp    ginn    0       {sum_wire}
Cwsn    ginp    0       {sum_wire}
Cwtp    topp    0       {top_wire}
Cwtn    topn    0       {top_wire}
Cwop    outp    0       {out_wire}
Cwon    outn    0       {out_wire}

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
Vddr    vddr    0       {vdd}
Iibr    vddr    ibr     2u
Ribr    vddr    ibr     10meg
Xrep    vddr 0 rinp rinn routp routn vcm ibr cmfbr ph1 ph1b ph2 ph2b ota scale={scale}
Erinp   rinp    0       ginp    0     1
Erinn   rinn    0       ginn    0     1
Eroutp  routp   0       outp    0     1
Eroutn  routn   0       outn    0     1

* -----------------------------------------------------------------------------
* Holds
* -----------------------------------------------------------------------------
* These nodes have no DC path. The sources start at VCMI and at the starting
* cmfb found by the control code, and take the settled values before each DC
* and AC analysis.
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
