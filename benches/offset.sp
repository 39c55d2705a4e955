hublume comparator offset after power-up calibration, top plate floating as in conversion

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* calibration noise, rms per decision: the noise bench's .noise estimate is 98 to 121 uV over
* the corners; ivlng runs one analysis a process, so this deck cannot run its own .noise first
.param noise_uv=125

* the nor latch has a metastable operating point at half supply
.nodeset v(out)=0

* a tight current tolerance: with the default, some samples stopped with a time step too small
* at a decision, where the floating top plate meets a sharp clock edge. with it, two samples in 60
* still stopped at near-balanced decisions; 1 pS from every node to ground (rshunt) lets the
* solver through them. on the top plate it is 2 pS, under 1 uV of drift over a frame. the
* whole-converter decks must not use it: each of the 1024 mim units' inner nodes would add 1 pS to vx
.option abstol=1e-14 rshunt=1e12
.param release=2.2u frame0=42.5u

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd})

* top plate: one mim of the cdac's total area, sampled on vcm by the top switch
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
xcvcm vcm 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xtop vx vcm topsw vdda 0 top_switch
xcdac vx 0 cap_cmim w=65.6e-6 l=65.6e-6 m=1

* comparator noise during calibration only: one gaussian draw a clock, changed during precharge
vnoise noise 0 dc 0 trrandom(2 1u 0.75u {noise_uv*1e-6} 0)
bnoise inp vx v = v(noise) * (v(cal) > vddd/2)

* inn: vcm plus a staircase of 0.1 mV a decision, from the first frame on, so that inp - inn
* runs from +1.45 mV down to -1.45 mV over three frames (30 decisions); the limit is 1.2 mV, so
* a sample that never flips lies beyond the staircase and fails. inn has its own 100 ohm and
* 1 pF, so frame re-sampling of vx does not cancel the staircase
.func frame(t) floor((t - frame0 - 0.1u) / 16u)
.func cycle(t) floor((t - frame0 - 0.1u) / 1u) - 16 * frame(t)
.func decision(t) max(0, min(29, 10 * frame(t) + min(9, max(0, cycle(t) - 5))))
binn inn_src 0 v = vcm + (time > frame0) * (0.1m * decision(time) - 1.45m)
rinn inn_src inn 100
xcinn inn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xcmp inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator

* controller with the kit's cells as its i/o
xiclk clk_i clk vddd 0 sg13g2_buf_1
xiout out_i out vddd 0 sg13g2_buf_1
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hublume_cosim.vvp"]
ain [out_i rst_n clk_i] [out_d rst_d clk_d] logic_in
actrl [out_d rst_d clk_d] [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d] controller
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d clkc_d topsw_d]
+ [trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b cal_b clkc_b topsw_b] logic_out
xotrim5 trim5 trim5_b vddd 0 sg13g2_buf_2
xotrim4 trim4 trim4_b vddd 0 sg13g2_buf_2
xotrim3 trim3 trim3_b vddd 0 sg13g2_buf_2
xotrim2 trim2 trim2_b vddd 0 sg13g2_buf_2
xotrim1 trim1 trim1_b vddd 0 sg13g2_buf_2
xotrim0 trim0 trim0_b vddd 0 sg13g2_buf_2
xocal cal cal_b vddd 0 sg13g2_buf_2
xoclkc clkc clkc_b vddd 0 sg13g2_buf_2
xotopsw topsw topsw_b vddd 0 sg13g2_buf_2

.control
set num_threads=1

save out vddd vx vcm inn cal topsw trim5 trim4 trim3 trim2 trim1 trim0
* a 50 ns step ceiling gave the same decisions as 10 ns in the samples compared
tran 10n 90u 0 50n
let half = v(vddd)[0] / 2

* a transient that stopped early leaves every later measure at its old value: print nothing then
let reached = time[length(time) - 1]
if reached lt 89.9e-6
  echo "offset: the transient stopped at $&reached s"
  quit 1
end

* one decision a decision cycle, read at the end of its cycle
let ones = 0
let flips = 0
let last = 1
let k = 0
while k < 30
  let f = floor(k / 10)
  let at = 42.5e-6 + 16e-6 * f + 1e-6 * (5 + k - 10 * f) + 0.95e-6
  meas tran decided find v(out) at=$&at
  let bit = decided gt half
  let ones = ones + bit
  let flips = flips + (bit ne last)
  let last = bit
  let k = k + 1
end

let trim_code = 0
foreach name trim5 trim4 trim3 trim2 trim1 trim0
  let trim_code = 2 * trim_code + (v($name)[length(v($name)) - 1] gt half)
end
echo "trim_code = $&trim_code"
echo "output_flips = $&flips"

* the trip lies between the last decision that gave 1 and the first that gave 0; a sample whose
* output never flips lies beyond the staircase's end, which it gets as its figure, and fails
let calibrated_mv = 1.5 - 0.1 * ones
echo "calibrated_mv = $&calibrated_mv"
let calibrated_ok = (abs(calibrated_mv) le 1.2) * (ones gt 0) * (ones lt 30)
echo "calibrated_ok = $&calibrated_ok"
* simulation time of this run, for the cpu table of the readme
rusage time
.endc
.end
