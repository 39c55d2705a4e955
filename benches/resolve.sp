Comparator resolve time, 0.4 mV beyond the measured trip point
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* integration settings as in the trim testbench
.option method=gear trtol=1 abstol=1e-14
.param code=0 vdiff=0 overdrive=0
.param tmax=1n
.csparam tmax={tmax}

* start the output latch low, so that the first decision shows a rising out
.nodeset v(out)=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* controller outputs through their buffers
vclock clock_source 0 pulse(0 {vddd} 20n 2n 2n 500n 1u)
xclock clk clock_source vddd 0 sg13g2_buf_2
vtrim5 trim5_source 0 {vddd*floor(code/32)}
vtrim4 trim4_source 0 {vddd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_source 0 {vddd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_source 0 {vddd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_source 0 {vddd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_source 0 {vddd*(code-2*floor(code/2))}
vcal cal_source 0 0
xtrim5 trim5 trim5_source vddd 0 sg13g2_buf_2
xtrim4 trim4 trim4_source vddd 0 sg13g2_buf_2
xtrim3 trim3 trim3_source vddd 0 sg13g2_buf_2
xtrim2 trim2 trim2_source vddd 0 sg13g2_buf_2
xtrim1 trim1 trim1_source vddd 0 sg13g2_buf_2
xtrim0 trim0 trim0_source vddd 0 sg13g2_buf_2
xcal cal cal_source vddd 0 sg13g2_buf_2

* vcm with its source resistance and decoupling
vcm cm_source 0 {vcm}
rcm cm_source inn 100
xcm inn 0 cap_cmim w=25.8u l=25.8u

* top plate: 6.5 pF that floats during every decision; its level is set at the
* operating point through 1 G, and the array's bottom plate steps it by
* -2 overdrive during the second precharge, as a dac step would
vtop top_source 0 {vcm+vdiff+overdrive}
rtop top_source inp 1g
vbottom bottom 0 pwl(0 0 1700n 0 1710n {-2*overdrive})
xtop inp bottom cap_cmim w=65.8u l=65.8u

xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator
xlogic out_logic out vddd 0 sg13g2_buf_2

.control
set num_threads=1
save v(clk) v(out) v(xdut.latchp) v(xdut.latchn) v(vdda)

* both ends of the trim range: one side of the first stage carries all 63 units there
setplot const
let codes = vector(2)
let codes[0] = 0
let codes[1] = 63
let times_positive = 0*vector(2)
let times_negative = 0*vector(2)
let valid = 0*vector(2)
let index = 0
while index lt 2
  let code_now = codes[index]
  alterparam code = $&code_now
  alterparam overdrive = 0

* trip point: one decision per trial, 13 halvings of 256 mV
  let low = -0.128
  let high = 0.128
  let ones = 0
  let zeros = 0
  let halving = 0
  while halving lt 13
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 1n 250n 0 $&tmax
    let last = length(time) - 1
    let out_high = v(out)[last] gt v(vdda)[last]/2
    setplot const
    let out_high = tran1.out_high
    destroy tran1
    if out_high
      let high = middle
      let ones = ones + 1
    else
      let low = middle
      let zeros = zeros + 1
    end
    let halving = halving + 1
  end
  let trip = (low + high)/2

* +0.4, +0.4 and -0.4 mV in three consecutive cycles
  alterparam vdiff = $&trip
  alterparam overdrive = 0.4m
  reset
  tran 1n 3u 0 $&tmax
  let half = v(vdda)[0]/2
  meas tran positive_1 max v(xdut.latchp) from=20n to=520n
  meas tran negative_1 max v(xdut.latchn) from=20n to=520n
  meas tran positive_2 max v(xdut.latchp) from=1020n to=1520n
  meas tran negative_2 max v(xdut.latchn) from=1020n to=1520n
  meas tran positive_3 max v(xdut.latchp) from=2020n to=2520n
  meas tran negative_3 max v(xdut.latchn) from=2020n to=2520n
  meas tran out_held_high min v(out) from=600n to=2020n
  meas tran out_held_low max v(out) from=2600n to=3000n
  let decided = (positive_1 gt half) and (negative_1 lt half)
  let decided = decided and (positive_2 gt half) and (negative_2 lt half)
  let decided = decided and (negative_3 gt half) and (positive_3 lt half)
  let held = (out_held_high gt half) and (out_held_low lt half)
  if decided and held
    meas tran time_1 trig v(clk) val=$&half rise=1 targ v(xdut.latchp) val=$&half rise=1
    meas tran time_2 trig v(clk) val=$&half rise=2 targ v(xdut.latchp) val=$&half rise=2
    meas tran time_3 trig v(clk) val=$&half rise=3 targ v(xdut.latchn) val=$&half rise=1
    let positive = time_1
    if time_2 gt positive
      let positive = time_2
    end
    let negative = time_3
    let decided = 1
  else
    let positive = 0
    let negative = 0
    let decided = 0
  end
  if index eq 1
    wrdata resolve_code63 v(clk) v(xdut.latchp) v(xdut.latchn) v(out) v(inp)
  end
  setplot const
  let times_positive[index] = 1e9*tran1.positive
  let times_negative[index] = 1e9*tran1.negative
  if tran1.decided and (ones gt 0) and (zeros gt 0)
    let valid[index] = 1
  end
  destroy tran1
  let trip_mv = 1000*trip
  let positive_now = times_positive[index]
  let negative_now = times_negative[index]
  echo "code $&code_now: trip $&trip_mv mV, decisions in $&positive_now ns (+) and $&negative_now ns (-)"
  let index = index + 1
end

* figures; a code without both decisions, or an out that does not hold, fails them
let positive_worst = vecmax(times_positive)
let negative_worst = vecmax(times_negative)
let time_worst = positive_worst
if negative_worst gt positive_worst
  let time_worst = negative_worst
end
if valid[0] and valid[1]
  echo "positive_ns = $&positive_worst"
  echo "negative_ns = $&negative_worst"
  echo "time_ns = $&time_worst"
else
  echo "positive_ns = failed"
  echo "negative_ns = failed"
  echo "time_ns = failed"
end
.endc
.end
