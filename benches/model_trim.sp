Comparator trim bank for the real-number model: untrimmed trip, trim step and cal shift, short searches

* benches/model.py runs this deck and sets step_ceiling. Each search halves a window set from
* the trips found before it, so that 16 decisions give the three figures that the model needs.
* Gear with a tight truncation limit as in the trim deck.
.option method=gear trtol=1 abstol=1e-14
.param code=32 cal=0 vdiff=0
.csparam step_ceiling={step_ceiling}

* the symmetric operating point of the nor latch is metastable
.nodeset v(out)=0

vdda vdda 0 {vdd}
vclock clock_source 0 pulse(0 {vddd} 10n 2n 2n 500n 1u)
rclock clock_source clk 100
vtrim5 trim5 0 {vddd*floor(code/32)}
vtrim4 trim4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vddd*(code-2*floor(code/2))}
vcal cal 0 {vddd*cal}

* vcm and the top plate as in the trim deck
vcm cm_source 0 {vcm}
rcm cm_source inn 100
xcm inn 0 cap_cmim w=25.8u l=25.8u
vtop top_source 0 {vcm+vdiff}
rtop top_source inp 1g
xtop inp 0 cap_cmim w=65.8u l=65.8u

xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator

.control
set num_threads=1
save v(out) v(xdut.latchp) v(xdut.latchn) v(vdda) v(inp) v(inn)

* searches: code 32, code 0, code 32 with cal
setplot const
let search_code = vector(3)
let search_code[0] = 32
let search_code[1] = 0
let search_code[2] = 32
let search_cal = 0*vector(3)
let search_cal[2] = 1
let halvings = vector(3)
let halvings[0] = 7
let halvings[1] = 6
let halvings[2] = 3
let trip = 0*vector(3)
let window = 0*vector(3)
let valid = 0*vector(3)

let search = 0
while search lt 3
  let code_now = search_code[search]
  let cal_now = search_cal[search]
  alterparam code = $&code_now
  alterparam cal = $&cal_now

  * windows in volts of vdiff: the trim range, then 16 to 64 mv above the untrimmed trip for
  * code 0, a step of 0.5 to 2 mv, then -0.8 to 1.6 mv about it with cal. The top plate is set
  * through 1 G, and the pair's gate current in precharge moves it from vdiff, by about 4 mV at
  * fast, so each trip is the differential applied in the two trials that close its window
  if search eq 0
    let low = -0.032
    let high = 0.032
  end
  if search eq 1
    let low = window[0]/1000 + 0.016
    let high = window[0]/1000 + 0.064
  end
  if search eq 2
    let low = window[0]/1000 - 0.0008
    let high = window[0]/1000 + 0.0016
  end

  let ones = 0
  let zeros = 0
  let undecided = 0
  let halving = 0
  let last_halving = halvings[search]
  while halving lt last_halving
    let middle = (low + high)/2
    alterparam vdiff = $&middle
    reset
    tran 1n 120n 0 $&step_ceiling
    let last = length(time) - 1
    let applied = v(inp)[0] - v(inn)[0]
    let half = v(vdda)[last]/2
    let positive = v(xdut.latchp)[last] gt half
    let negative = v(xdut.latchn)[last] gt half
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
  let window[search] = 1000*(low + high)/2
  if (ones gt 0) and (zeros gt 0) and (undecided eq 0)
    let valid[search] = 1
    let trip[search] = 1000*(low_applied + high_applied)/2
  end
  let search = search + 1
end

* figures; a search that never saw both answers, or a trial without a decision, fails
let offset = trip[0]
let step = (trip[1] - trip[0])/32
let cal_shift = trip[2] - trip[0]
let valid_offset = valid[0]
let valid_step = valid[0] and valid[1]
let valid_cal = valid[0] and valid[2]
if valid_offset
  echo "offset_mv = $&offset"
else
  echo "offset_mv = failed"
end
if valid_step
  echo "trim_step_mv = $&step"
else
  echo "trim_step_mv = failed"
end
if valid_cal
  echo "cal_shift_mv = $&cal_shift"
else
  echo "cal_shift_mv = failed"
end
.endc
.end
