* =============================================================================
* clkgen.spice   Non-overlapping two-phase clock with early phases
* =============================================================================

.subckt clkgen vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat

* -----------------------------------------------------------------------------
* Clock input
* -----------------------------------------------------------------------------
XMinp   clkb    clk     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ NMOS strength
XMinn   clkb    clk     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum

* -----------------------------------------------------------------------------
* Phase 1
* -----------------------------------------------------------------------------
* request gate, held off until ph2 is low at its load
XM1gp1  req1x   clkb    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1gp2  req1    ph2     req1x  vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1gn1  req1    clkb    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM1gn2  req1    ph2     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* guard delay
XM1ap   slow1   req1    vdd    vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ slow pull-up
XM1an   slow1   req1    vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the ph2 to ph1e gap
XC1a    slow1   vss     sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                       $ 0.13 pF, 5 ns gap at ff and -20 C
XM1bp   early1  slow1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ squares the slow edge
XM1bn   early1  slow1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM1cp   early1b early1  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XM1cn   early1b early1  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* early phase drivers
XM1dp   ph1eb   early1  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM1dn   ph1eb   early1  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM1ep   ph1e    early1b vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM1en   ph1e    early1b vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* lead delay
XM1fp   slow1l  early1  vdd    vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the ph1e lead
XM1fn   slow1l  early1  vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XC1l    slow1l  vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                       $ 76 fF, 4.7 ns lead at ff
XM1gp   late1   slow1l  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ squares the slow edge
XM1gn   late1   slow1l  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM1hp   late1b  late1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XM1hn   late1b  late1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* phase drivers
XM1ip   ph1b    late1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=6    nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 0.4 pF in about 2 ns
XM1in   ph1b    late1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XM1jp   ph1     late1b  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=6    nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 0.4 pF in about 2 ns
XM1jn   ph1     late1b  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* -----------------------------------------------------------------------------
* Phase 2
* -----------------------------------------------------------------------------
* request gate, held off until ph1 is low at its load
XM2gp1  req2x   clk     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2gp2  req2    ph1     req2x  vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2gn1  req2    clk     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM2gn2  req2    ph1     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* guard delay
XM2ap   slow2   req2    vdd    vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ slow pull-up
XM2an   slow2   req2    vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the ph1 to ph2e gap
XC2a    slow2   vss     sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                       $ 0.13 pF
XM2bp   early2  slow2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ squares the slow edge
XM2bn   early2  slow2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM2cp   early2b early2  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XM2cn   early2b early2  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* early phase drivers
XM2dp   ph2eb   early2  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM2dn   ph2eb   early2  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2ep   ph2e    early2b vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM2en   ph2e    early2b vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* lead delay
XM2fp   slow2l  early2  vdd    vdd  sky130_fd_pr__pfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ sets the ph2e lead
XM2fn   slow2l  early2  vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XC2l    slow2l  vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                       $ 76 fF, 4.6 ns lead at ff
XM2gp   late2   slow2l  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ squares the slow edge
XM2gn   late2   slow2l  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM2hp   late2b  late2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XM2hn   late2b  late2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* phase drivers
XM2ip   ph2b    late2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM2in   ph2b    late2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM2jp   ph2     late2b  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=4.5  nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  $ 0.3 pF in about 2 ns
XM2jn   ph2     late2b  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* -----------------------------------------------------------------------------
* Comparator strobe
* -----------------------------------------------------------------------------
* lat is high while ph1e and the phase 1 request are both low. The request
* rises a few nanoseconds ahead of ph1e and clears lat before the next sample.
XMlp1   latx    ph1e    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=3    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.15 pF in about 3 ns
XMlp2   lat     req1    latx   vdd  sky130_fd_pr__pfet_01v8 L=0.35 W=3    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 0.15 pF in about 3 ns
XMln1   lat     ph1e    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMln2   lat     req1    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends clkgen
