Comparator trim bank: trip point against trim code and cal, by bisection

* benches/trim.py runs this deck and sets all_searches (0 in a mismatch run) and step_ceiling
* gear with a tight truncation limit and current tolerance: trapezoidal steps
* ring on the latches, and looser settings now and then stop with a time
* step too small where the output latch flips
.option method=gear trtol=1 abstol=1e-14
.param code=32 cal=0 vdiff=0
.csparam all_searches={all_searches}
.csparam step_ceiling={step_ceiling}

* start the output latch in a defined state: the symmetric operating point
* of the nor latch is metastable and stalls the first clock edge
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
vcal cal_source 0 {vddd*cal}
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

* top plate: 6.5 pF that floats during every decision, so its level is set
* at the operating point through 1 G and kickback stays on it as in the converter
vtop top_source 0 {vcm+vdiff}
rtop top_source inp 1g
xtop inp 0 cap_cmim w=65.8u l=65.8u

xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator
xlogic out_logic out vddd 0 sg13g2_buf_2

.control
set num_threads=1
save v(out) v(xdut.latchp) v(xdut.latchn) v(vdda) v(inp) v(inn)

* searches: code 0, code 63, code 32, code 32 with cal; a mismatch run needs code 32 alone
setplot const
let search_code = vector(4)
let search_code[0] = 0
let search_code[1] = 63
let search_code[2] = 32
let search_code[3] = 32
let search_cal = 0*vector(4)
let search_cal[3] = 1
let trip = 0*vector(4)
let valid = 0*vector(4)

* one decision per trial from the precharged operating point, 12 halvings of
* 256 mV; the comparator resets its tail in every precharge, so this first
* decision equals one in a running frame. A mismatch run's untrimmed trip lies
* well inside the trim's own range of about +-32 mV, so it searches that span in
* 9 halvings, to 0.125 mV, and a trip outside it fails the search. The top plate
* is set through 1 G, and the pair's gate current in precharge moves it from vdiff,
* by about 4 mV at fast, so each trip is the differential applied in the two trials
* that close its window
let search = 0
let last_search = 3
let span = 0.128
let halvings = 12
if all_searches eq 0
  let search = 2
  let last_search = 2
  let span = 0.032
  let halvings = 9
end
while search le last_search
  let code_now = search_code[search]
  let cal_now = search_cal[search]
  alterparam code = $&code_now
  alterparam cal = $&cal_now
  let low = -span
  let high = span
  let ones = 0
  let zeros = 0
  let undecided = 0
  let halving = 0
  while halving lt halvings
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 1n 250n 0 $&step_ceiling
    let last = length(time) - 1
    let applied = v(inp)[0] - v(inn)[0]
    let half = v(vdda)[last]/2
    let positive = vecmax(v(xdut.latchp)) gt half
    let negative = vecmax(v(xdut.latchn)) gt half
    let out_high = v(out)[last] gt half
    setplot const
    let positive = tran1.positive
    let negative = tran1.negative
    let out_high = tran1.out_high
    let applied = tran1.applied
    destroy tran1
    if (positive ne negative) and (out_high eq positive)
      if out_high
        let high = middle
        let high_applied = applied
        let ones = ones + 1
      else
        let low = middle
        let low_applied = applied
        let zeros = zeros + 1
      end
    else
      let undecided = undecided + 1
    end
    let halving = halving + 1
  end
  if (ones gt 0) and (zeros gt 0) and (undecided eq 0)
    let valid[search] = 1
    let trip[search] = 1000*(low_applied + high_applied)/2
  end
  let search = search + 1
end

* figures; a search that never saw both answers, or a trial without a decision, fails its figures
let trip_32 = trip[2]
if valid[2]
  echo "uncalibrated_mv = $&trip_32"
else
  echo "uncalibrated_mv = failed"
end
if all_searches eq 0
  quit 0
end

let trip_0 = trip[0]
let trip_63 = trip[1]
let trip_32_cal = trip[3]
let range_positive = -trip_63
let range_negative = -trip_0
let step = (trip_0 - trip_63)/63
let cal_shift = trip_32_cal - trip_32
let valid_0 = valid[0]
let valid_63 = valid[1]
let valid_32 = valid[2]
let valid_32_cal = valid[3]
if valid_0
  echo "trip_0_mv = $&trip_0"
  echo "range_negative_mv = $&range_negative"
else
  echo "trip_0_mv = failed"
  echo "range_negative_mv = failed"
end
if valid_63
  echo "trip_63_mv = $&trip_63"
  echo "range_positive_mv = $&range_positive"
else
  echo "trip_63_mv = failed"
  echo "range_positive_mv = failed"
end
if valid_0 and valid_63
  echo "step_mv = $&step"
else
  echo "step_mv = failed"
end
if valid_32 and valid_32_cal
  echo "cal_shift_mv = $&cal_shift"
else
  echo "cal_shift_mv = failed"
end

* the cal unit must shift the trip up by half a mean step, so that the search rounds
let cal_shift_steps = cal_shift/step
if valid_0 and valid_63 and valid_32 and valid_32_cal
  echo "cal_shift_steps = $&cal_shift_steps"
else
  echo "cal_shift_steps = failed"
end
.endc
.end
