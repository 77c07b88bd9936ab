* =============================================================================
* comp.spice   Preamplified StrongARM comparator with SR latch
* =============================================================================

.subckt comp vdd vss inp inn refp refn vbn clk rst q qb

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------
* The preamplifier runs continuously, so the channel charge of the devices on
* inp and inn does not change when clk switches, and the floating sum node and
* x2 are not kicked by the decision.

* crossed pairs, one input and one reference each
* Each pair sees only the common-mode difference between signal and taps at the
* threshold, so both sit near balance whatever the reference step.
XMAI   am     inp  sa   vss sky130_fd_pr__nfet_01v8 L=3  W=4   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 12 um2, 1.9 mV of the offset
XMAR   ap     refp sa   vss sky130_fd_pr__nfet_01v8 L=3  W=4   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 12 um2
XMBI   ap     inn  sb   vss sky130_fd_pr__nfet_01v8 L=3  W=4   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 12 um2
XMBR   am     refn sb   vss sky130_fd_pr__nfet_01v8 L=3  W=4   nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 12 um2

* tails
XMTA   sa     vbn  vss  vss sky130_fd_pr__nfet_01v8 L=16 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 0.5 uA, long for matched tails
XMTB   sb     vbn  vss  vss sky130_fd_pr__nfet_01v8 L=16 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 0.5 uA

* loads
XRAP   vdd    ap   vss  sky130_fd_pr__res_high_po w=0.35 l=1070                                        $ 1 Mohm, gain of about 5
XRAM   vdd    am   vss  sky130_fd_pr__res_high_po w=0.35 l=1070                                        $ 1 Mohm

* -----------------------------------------------------------------------------
* StrongARM
* -----------------------------------------------------------------------------

* input pair
* The pair is kept weak, because the preamplifier holds its gates near 1.2 V.
* With a pair of W/L = 2, the held state of a flash comparator flipped in
* whole-circuit runs with 100 ns time steps when x2 swung across its threshold
* during ph2.
XMINP  drainp ap   tail vss sky130_fd_pr__nfet_01v8 L=4  W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L = 1/8
XMINN  drainn am   tail vss sky130_fd_pr__nfet_01v8 L=4  W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W/L = 1/8

* clocked tail
XMTAIL tail   clk  vss  vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ strong against the weak pair

* regeneration
XMLN1 setb   resetb drainp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ small gates for a fast regeneration
XMLN2 resetb setb   drainn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ small gates for a fast regeneration
XMLP1 setb   resetb vdd    vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ offset divided by the preamplifier gain
XMLP2 resetb setb   vdd    vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ offset divided by the preamplifier gain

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
