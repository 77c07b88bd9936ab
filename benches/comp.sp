comp: offset, decision time and power of one comparator
* =============================================================================
* comp.sp   Offset, decision time and power of one comparator
* =============================================================================

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

.param period = 1953.125n

Vdd    vdd  0 {vdd}

Vclk   clksrc 0 PULSE(0 {vdd} 50n 2n 2n {period/2-2n} {period})
Rclk   clksrc clk 200
Vrst   rstsrc 0 PULSE({vdd} 0 20n 2n 2n 1 2)
Rrst   rstsrc rst 200

* inputs, each with a toggle source for the power run
Vinp   inpdc  0      DC 0.9
Vtogp  inpsrc inpdc  PULSE(0 0 0 2n 2n {period/2} {period})
Rinp   inpsrc inp    500
Vinn   inndc  0      DC 0.9
Vtogn  innsrc inndc  PULSE(0 0 0 2n 2n {period/2} {period})
Rinn   innsrc inn    500

* references
Vrefp  refpsrc 0 DC 0.9
Rrefp  refpsrc refp 20
Crefp  refp 0 100n
Vrefn  refnsrc 0 DC 0.9
Rrefn  refnsrc refn 20
Crefn  refn 0 100n

* bias, on a supply of its own so that the comparator's power reads alone
Vddb   vddb  0 {vdd}
Ibias  ibias 0 5u
Rbias  ibias 0 10meg
Xbias  vddb 0 ibias ib1 ib2 vbn bias
Vib1   ib1 0 0.6
Vib2   ib2 0 0.6

* -----------------------------------------------------------------------------
* Comparator
* -----------------------------------------------------------------------------

Xdut vdd 0 inp inn refp refn vbn clk rst q qb comp
Cq  q  0 5f
Cqb qb 0 5f

.options reltol=1e-4

.control
save v(q) v(clk) v(vdd) i(vdd)

* offset by bisection
* Every step is a fresh one-decision run, so the search keeps the mismatch draw
* but carries no memory of the previous decision.
let low  = -40e-3
let high = 40e-3
let step = 0
while step < 12
  let middle = (low + high)/2
  let vplus  = 0.9 + middle/2
  let vminus = 0.9 - middle/2
  alter vinp dc = $&vplus
  alter vinn dc = $&vminus
  tran 1n 200n
  meas tran qlevel find v(q) at=190n
  if qlevel > 0.8
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high)/2
let offset_mv = offset*1e3
print offset_mv

* decision and power
* The input toggles by 1 mV either side of the offset every period, so the latch
* flips on every decision, and q rises on the first one.
let vplus  = 0.9 + offset/2
let vminus = 0.9 - offset/2
alter vinp dc = $&vplus
alter vinn dc = $&vminus
alter @vtogp[pulse] = [ 0.5m -0.5m 1000n 2n 2n 1951.125n 3906.25n ]
alter @vtogn[pulse] = [ -0.5m 0.5m 1000n 2n 2n 1951.125n 3906.25n ]
tran 2n 17.7u
meas tran decision trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
let decision_ns = decision*1e9
print decision_ns
meas tran supply avg i(vdd) from=2003.125n to=17628.125n
let power_uw = -supply*v(vdd)[0]*1e6
print power_uw
.endc

.end
