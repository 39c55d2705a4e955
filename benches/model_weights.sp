Hublume analog core: bit weights, top-plate capacitance and sampling time constant from charge steps

* benches/model.py runs this deck and sets step_ceiling. The core's operating point needs gmin
* stepping at every corner and fails even source stepping at slow, so the deck starts from rest
* (uic) with the power-on reset and the top plate set near their settled levels, and reads every
* figure as a settled difference:
*   1.0 us   vin steps from 0.5 V to 0.3 V with the top switch closed: tau from the slowest
*            plate, the array's capacitance from the source's charge
*   2.5 us   the top switch opens
*   2.7 us   vin steps back to 0.5 V: total weight, top plate against vin
*   4.2 us   sample falls, en rises with every d at 0
*   4.5 us   d9 to d0 in turn, 200 ns each, every bit rising as the one above it falls, so
*            that eleven edges give ten weights. The top plate's steps over vref chain from d9
*            down, and d0 falling alone closes the chain. The true steps sum to zero, so their
*            sum is eleven times the top plate's drift over a step (about 0.5 uV at tt), which
*            is taken off each step before the weights are summed
.csparam step_ceiling={step_ceiling}
.include $ROOT/spice/hublume_core.spice

.ic v(out)=0 v(rst_n)={vdd} v(xcore.xpor.t1)={vdd/9} v(xcore.xpor.t2)={2*vdd/9}
+ v(xcore.xpor.t3)={3*vdd/9} v(xcore.xpor.t4)={4*vdd/9} v(xcore.xpor.t5)={5*vdd/9}
+ v(xcore.xpor.t6)={6*vdd/9} v(xcore.xpor.t7)={7*vdd/9} v(xcore.xpor.t8)={8*vdd/9}

vdda vdda 0 {vdd}
vsource source 0 pwl(0 0.5 1.0u 0.5 1.01u 0.3 2.7u 0.3 2.71u 0.5)
rsource source vin 20k
vref ref_source 0 {vref}
rref ref_source vref 100
vcm cm_source 0 {vcm}
rcm cm_source vcm 100
vsample sample 0 pwl(0 {vddd} 4.2u {vddd} 4.21u 0)
vtopsw topsw 0 pwl(0 {vddd} 2.5u {vddd} 2.51u 0)
ven en 0 pwl(0 0 4.25u 0 4.26u {vddd})
vd0 d0 0 pulse(0 {vddd} 6.3u 2n 2n 198n 10u)
vd1 d1 0 pulse(0 {vddd} 6.1u 2n 2n 198n 10u)
vd2 d2 0 pulse(0 {vddd} 5.9u 2n 2n 198n 10u)
vd3 d3 0 pulse(0 {vddd} 5.7u 2n 2n 198n 10u)
vd4 d4 0 pulse(0 {vddd} 5.5u 2n 2n 198n 10u)
vd5 d5 0 pulse(0 {vddd} 5.3u 2n 2n 198n 10u)
vd6 d6 0 pulse(0 {vddd} 5.1u 2n 2n 198n 10u)
vd7 d7 0 pulse(0 {vddd} 4.9u 2n 2n 198n 10u)
vd8 d8 0 pulse(0 {vddd} 4.7u 2n 2n 198n 10u)
vd9 d9 0 pulse(0 {vddd} 4.5u 2n 2n 198n 10u)
vclkc clkc 0 0
vtrim trim 0 0
vcal cal 0 0

xcore vin vref vcm vdda 0 sample topsw en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clkc trim trim trim trim
+ trim trim cal out rst_n hublume_core

.control
set num_threads=1
save v(xcore.vx) v(vin) v(vref) i(vsource) v(xcore.b10) v(xcore.b9) v(xcore.b8) v(xcore.b7)
+ v(xcore.b6) v(xcore.b5) v(xcore.b4) v(xcore.b3) v(xcore.b2) v(xcore.b1) v(xcore.b0)
tran 1n 6.7u 0 $&step_ceiling uic

* sampling: the slowest plate's 63% point after the source's step
let tau = 0
foreach plate b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
  meas tran plate_start find v(xcore.$plate) at=1.0u
  meas tran plate_end find v(xcore.$plate) at=2.5u
  let plate_mark = plate_start + 0.632*(plate_end - plate_start)
  meas tran plate_mark_time when v(xcore.$plate)=$&plate_mark fall=1 td=1.0u
  if plate_mark_time - 1.005e-6 gt tau
    let tau = plate_mark_time - 1.005e-6
  end
end
let tau_ns = 1e9*tau
meas tran source_charge integ i(vsource) from=1.0u to=2.5u
meas tran vin_low find v(vin) at=1.0u
meas tran vin_high find v(vin) at=2.5u
let array_pf = -1e12*source_charge/(vin_high - vin_low)

* total weight and the top plate's capacitance
meas tran top_before find v(xcore.vx) at=2.7u
meas tran top_after find v(xcore.vx) at=4.2u
meas tran vin_after find v(vin) at=4.2u
let weight_total = (top_before - top_after)/(vin_high - vin_after)
let top_pf = array_pf/weight_total
echo "weight_total = $&weight_total"
echo "tau_ns = $&tau_ns"
echo "array_capacitance_pf = $&array_pf"
echo "top_capacitance_pf = $&top_pf"

* bit weights
let steps = vector(11)
let edge = 0
while edge lt 11
  let before = 4.5e-6 + edge*200n - 5n
  let after = 4.5e-6 + edge*200n + 195n
  meas tran top_low find v(xcore.vx) at=$&before
  meas tran top_high find v(xcore.vx) at=$&after
  meas tran reference_high find v(vref) at=$&after
  let steps[edge] = (top_high - top_low)/reference_high
  let edge = edge + 1
end
let drift = mean(steps)
let drift_uv = 1e6*drift*reference_high
echo "top_drift_uv = $&drift_uv"
let weight = 0
let edge = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let weight = weight + steps[edge] - drift
  echo "weight_d$bit = $&weight"
  let edge = edge + 1
end
.endc
.end
