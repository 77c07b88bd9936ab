* =============================================================================
* comp.spice   StrongARM comparator with reference pair and SR latch
* =============================================================================

.subckt comp vdd vss inp inn refp refn clk rst q qb

* -----------------------------------------------------------------------------
* StrongARM
* -----------------------------------------------------------------------------

* input and reference pairs
XMINP  drainp inp  tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2 um2, small channel charge on the floating sum node
XMINN  drainn inn  tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2 um2, small channel charge on the floating sum node
XMREFN drainp refn tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ equal to the input pair
XMREFP drainn refp tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ equal to the input pair

* clocked tail
* The input devices are kept small because the sum node floats. Their channel
* charge, drawn when the tail opens, moves the sum node for the other two
* comparators still deciding, and 12 um2 devices gave codes out of order.
XMTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ slow channel formation, gentle kickback

* regeneration
XMLN1 setb   resetb drainp vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 0.7 mV of the offset
XMLN2 resetb setb   drainn vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 0.7 mV of the offset
XMLP1 setb   resetb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ offset share negligible
XMLP2 resetb setb   vdd    vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ offset share negligible

* precharge
XMPC1 setb   clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half a period to charge
XMPC2 resetb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half a period to charge
XMPC3 drainp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the last decision
XMPC4 drainn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the last decision

* -----------------------------------------------------------------------------
* SR latch
* -----------------------------------------------------------------------------

* output buffers
* Both StrongARM outputs see one PMOS and one NMOS gate whatever the latch
* holds, because a state-dependent load here showed up as 5 mV of offset.
XMSP1 setstack setb vdd      vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSP2 set      rst  setstack vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSN1 set      setb vss      vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMSN2 set      rst  vss      vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRP1 reset    resetb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRN1 reset    resetb vss    vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* q = nor(reset, rst, qb)
XMQP1 qstack1 reset vdd     vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQP2 qstack2 rst   qstack1 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQP3 q       qb    qstack2 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQN1 q       reset vss     vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQN2 q       rst   vss     vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMQN3 q       qb    vss     vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* qb = nor(set, q)
XMBP1 qbstack set vdd     vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBP2 qb      q   qbstack vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBN1 qb      set vss     vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBN2 qb      q   vss     vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends comp
