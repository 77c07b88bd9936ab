thresholds: trip points of quant2 and flash3 on the reference ladder
* =============================================================================
* thresholds.sp   Trip points of quant2 and flash3 on the ladder
* =============================================================================

.include ../cells/quant2.spice
.include ../cells/flash3.spice

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------

.param period = 1953.125n

Vdd    vdd 0 {vdd}

Vlat   latsrc 0 PULSE(0 {vdd} 50n 2n 2n {period/2-2n} {period})
Rlat   latsrc lat 200
Vrst   rstsrc 0 PULSE({vdd} 0 20n 2n 2n 1 2)
Rrst   rstsrc rst 200

* references
Vrefp  vrefpsrc 0 DC 1.65
Rrefp  vrefpsrc vrefp 20
Crefp  vrefp 0 100n
Vrefn  vrefnsrc 0 DC 0.15
Rrefn  vrefnsrc vrefn 20
Crefn  vrefn 0 100n

* bias
Ibias  ibias 0 5u
Rbias  ibias 0 10meg
Vib1   ib1 0 0.6
Vib2   ib2 0 0.6

* sum node and x2
Vsump  sumpsrc 0 DC 0.9
Rsump  sumpsrc sump 500
Vsumn  sumnsrc 0 DC 0.9
Rsumn  sumnsrc sumn 500
Vx2p   x2psrc  0 DC 0.9
Rx2p   x2psrc  x2p  500
Vx2n   x2nsrc  0 DC 0.9
Rx2n   x2nsrc  x2n  500

* -----------------------------------------------------------------------------
* Ladder and quantizers
* -----------------------------------------------------------------------------

Xbias vdd 0 ibias ib1 ib2 vbn bias
Xladder vrefp vrefn 0 p9 p6 p5 p3 mid n3 n5 n6 n9 ladder
Xquant2 vdd 0 sump sumn p5 mid n5 vbn lat rst d1 d2 d3 quant2
Xflash3 vdd 0 x2p x2n p9 p6 p3 mid n3 n6 n9 vbn lat rst t1 t2 t3 t4 t5 t6 t7 flash3

* logic inputs
Cd1 d1 0 2f
Cd2 d2 0 2f
Cd3 d3 0 2f
Ct1 t1 0 2f
Ct2 t2 0 2f
Ct3 t3 0 2f
Ct4 t4 0 2f
Ct5 t5 0 2f
Ct6 t6 0 2f
Ct7 t7 0 2f

.options reltol=1e-4

.control
save d1 d2 d3 t1 t2 t3 t4 t5 t6 t7 i(vrefp)

* nominal thresholds
* Ten segments of 1.5 V / 128 for quant2, multiples of six segments for flash3
let quantnominal = (vector(3) - 1)*117.1875m
let flashnominal = (vector(7) - 3)*70.3125m
let quanttrip = vector(3)
let flashtrip = vector(7)
set quantnames = ( d1 d2 d3 )
set flashnames = ( t1 t2 t3 t4 t5 t6 t7 )

* bisection, one quant2 and one flash3 comparator at a time
* Each step is a fresh one-decision run from the operating point. 15 steps
* cover +-80 mV around a quant2 threshold and +-150 mV around a flash3 one.
let index = 0
while index < 7
  let item = index + 1
  set flashname = $flashnames[$&item]
  let flashlow  = flashnominal[index] - 150m
  let flashhigh = flashnominal[index] + 150m
  let quantindex = index
  if index > 2
    let quantindex = 2
  end
  let quantitem = quantindex + 1
  set quantname = $quantnames[$&quantitem]
  let quantlow  = quantnominal[quantindex] - 80m
  let quanthigh = quantnominal[quantindex] + 80m
  let step = 0
  while step < 15
    let flashmiddle = (flashlow + flashhigh)/2
    let quantmiddle = (quantlow + quanthigh)/2
    let vplus  = 0.9 + flashmiddle/2
    let vminus = 0.9 - flashmiddle/2
    alter vx2p dc = $&vplus
    alter vx2n dc = $&vminus
    let vplus  = 0.9 + quantmiddle/2
    let vminus = 0.9 - quantmiddle/2
    alter vsump dc = $&vplus
    alter vsumn dc = $&vminus
    tran 1n 200n
    meas tran flashlevel find v($flashname) at=190n
    meas tran quantlevel find v($quantname) at=190n
    if flashlevel > 0.8
      let flashhigh = flashmiddle
    else
      let flashlow = flashmiddle
    end
    if quantlevel > 0.8
      let quanthigh = quantmiddle
    else
      let quantlow = quantmiddle
    end
    let step = step + 1
  end
  let flashtrip[index] = (flashlow + flashhigh)/2
  if index < 3
    let quanttrip[index] = (quantlow + quanthigh)/2
  end
  let index = index + 1
end

* figures
let quanterror = abs(quanttrip - quantnominal)
let quant_threshold_error_pct = 100*max(quanterror[0], quanterror[2])/117.1875m
let flash_threshold_error_mv = 1e3*vecmax(abs(flashtrip - flashnominal))
meas tran ladder find i(vrefp) at=10n
let ladder_ua = -ladder*1e6
let quant_trip_mv = quanttrip*1e3
let flash_trip_mv = flashtrip*1e3
echo trip points of d1 to d3 in mV: $&quant_trip_mv
echo trip points of t1 to t7 in mV: $&flash_trip_mv
print quant_threshold_error_pct
print flash_threshold_error_mv
print ladder_ua
.endc

.end
