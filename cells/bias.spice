* =============================================================================
* bias.spice   Cascoded mirrors for the OTA and comparator biases
* =============================================================================

.subckt bias vdd vss ibias ib1 ib2 vbn

* -----------------------------------------------------------------------------
* Reference branch, five 1 uA units
* -----------------------------------------------------------------------------
* The cascode gates sit at the ibias pin, one resistor drop below the mirror
* gates. The drop holds every mirror device at about 0.3 V of drain-source
* voltage, and the outputs stay flat up to 1.25 V at ss and -20 C.
XMd1    refx    refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2 for matching
XMd2    refx    refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd3    refx    refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4    refx    refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd5    refx    refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc1   refg    ibias   refx   vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low overdrive cascode
XMdc2   refg    ibias   refx   vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdc3   refg    ibias   refx   vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdc4   refg    ibias   refx   vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdc5   refg    ibias   refx   vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRcas   refg    ibias   vss    sky130_fd_pr__res_high_po w=0.35 l=60                                        $ 60 kohm, 0.3 V at 5 uA

* -----------------------------------------------------------------------------
* OTA 1 output, two units
* -----------------------------------------------------------------------------
XMa1    outx1   refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2    outx1   refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMac1   ib1     ibias   outx1  vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMac2   ib1     ibias   outx1  vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* OTA 2 output, two units
* -----------------------------------------------------------------------------
XMb1    outx2   refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2    outx2   refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbc1   ib2     ibias   outx2  vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbc2   ib2     ibias   outx2  vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Comparator tails, one unit into an NMOS diode
* -----------------------------------------------------------------------------
* vbn is sent as a voltage to the twenty preamplifier tails of quant2 and
* flash3, each half a diode.
XMc1    outxc   refg    vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcc1   vbn     ibias   outxc  vdd  sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1    vbn     vbn     vss    vss  sky130_fd_pr__nfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as a tail
XMn2    vbn     vbn     vss    vss  sky130_fd_pr__nfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cwib1   ib1     vss     20f                                                                               $ wire load estimate, route to OTA 1
Cwib2   ib2     vss     20f                                                                               $ wire load estimate, route to OTA 2

.ends bias
