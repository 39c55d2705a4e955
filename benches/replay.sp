hublume comparator replay: power-up calibration, then conversions whose late decisions sit a few mV from the trip

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tmax=100n
.csparam tmax={tmax}

* the run starts from rest with the nor latch low: at reltol 1e-5 the operating point failed
* in every fallback at slow on the extracted comparator, and the latch's balanced point is metastable
.ic v(out)=0

.param release=2.2u frame0=42.5u
.csparam frame0={frame0}

vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 1
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {release} 0 {release+10n} {vddd})
rrst rst_src rst_n 1k

vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
xcvcm vcm 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xwcm vcm 0 cparasitic c=30f

* top plate: one mim of the cdac's whole area, sampled on vcm by the top switch
xtop vx vcm topsw vdda 0 top_switch
xcdac vx plate cap_cmim w=65.6e-6 l=65.6e-6 m=1
xwvx vx 0 cparasitic c=20f

* bottom plate: on vss through calibration, 0.4 V while a frame tracks, then one step a decision
* at the rising clock edge, as the plate drivers move it; the steps put the top plate at the
* levels below (mV from vcm), which shrink towards the trip as a conversion's late decisions do.
* frame 0 stays above the trip, as the fast corner's failing 1 nA frame did, and frame 1 below it
.param track=0.4
.param a1=200 a2=100 a3=50 a4=25 a5=12.5 a6=6 a7=4 a8=3 a9=2.5 a10=2
.param b1=-200 b2=-100 b3=-50 b4=-25 b5=-12.5 b6=-6 b7=-4 b8=-3 b9=-2.5 b10=-2
vtrack plate_track 0 pwl(0 0 {frame0+0.5u} 0 {frame0+0.502u} {track})
va plate_a plate_track pwl(0 0 {frame0+5u} 0 {frame0+5u+2n} {a1*1m} {frame0+6u} {a1*1m}
+ {frame0+6u+2n} {a2*1m} {frame0+7u} {a2*1m} {frame0+7u+2n} {a3*1m} {frame0+8u} {a3*1m}
+ {frame0+8u+2n} {a4*1m} {frame0+9u} {a4*1m} {frame0+9u+2n} {a5*1m} {frame0+10u} {a5*1m}
+ {frame0+10u+2n} {a6*1m} {frame0+11u} {a6*1m} {frame0+11u+2n} {a7*1m} {frame0+12u} {a7*1m}
+ {frame0+12u+2n} {a8*1m} {frame0+13u} {a8*1m} {frame0+13u+2n} {a9*1m} {frame0+14u} {a9*1m}
+ {frame0+14u+2n} {a10*1m} {frame0+16.5u} {a10*1m} {frame0+16.5u+2n} 0)
vb plate_step plate_a pwl(0 0 {frame0+16u+5u} 0 {frame0+16u+5u+2n} {b1*1m} {frame0+16u+6u} {b1*1m}
+ {frame0+16u+6u+2n} {b2*1m} {frame0+16u+7u} {b2*1m} {frame0+16u+7u+2n} {b3*1m} {frame0+16u+8u}
+ {b3*1m} {frame0+16u+8u+2n} {b4*1m} {frame0+16u+9u} {b4*1m} {frame0+16u+9u+2n} {b5*1m}
+ {frame0+16u+10u} {b5*1m} {frame0+16u+10u+2n} {b6*1m} {frame0+16u+11u} {b6*1m} {frame0+16u+11u+2n}
+ {b7*1m} {frame0+16u+12u} {b7*1m} {frame0+16u+12u+2n} {b8*1m} {frame0+16u+13u} {b8*1m}
+ {frame0+16u+13u+2n} {b9*1m} {frame0+16u+14u} {b9*1m} {frame0+16u+14u+2n} {b10*1m}
+ {frame0+16u+16.5u} {b10*1m} {frame0+16u+16.5u+2n} 0)
rplate plate_step plate 500

xcmp vx vcm clkc trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator
xwout out 0 cparasitic c=5f

* controller; clkc and topsw through the macro's buffers, whose edges reach the comparator and
* the top plate, and the trim lines, static through each decision, from the bridge through 500 ohm
xiout out_i out vddd 0 sg13g2_buf_1
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hublume_cosim.vvp"]
ain [out_i rst_n clk] [out_d rst_d clk_d] logic_in
actrl [out_d rst_d clk_d] [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d] controller
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d clkc_d topsw_d]
+ [trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b cal_b clkc_b topsw_b] logic_out
rotrim5 trim5_b trim5 500
rotrim4 trim4_b trim4 500
rotrim3 trim3_b trim3 500
rotrim2 trim2_b trim2 500
rotrim1 trim1_b trim1 500
rotrim0 trim0_b trim0 500
rocal cal_b cal 500
xoclkc clkc clkc_b vddd 0 sg13g2_buf_2
xotopsw topsw topsw_b vddd 0 sg13g2_buf_2

.control
set num_threads=1
save out vddd vx vcm plate clk clkc topsw cal trim5 trim4 trim3 trim2 trim1 trim0
save xcmp.dip xcmp.din xcmp.latchp xcmp.latchn
tran 10n 75u 0 $&tmax uic
let half = v(vddd)[0] / 2

* a transient that stopped early leaves every later measure at its old value: print nothing then
let reached = time[length(time) - 1]
if reached lt 74.9e-6
  echo "replay: the transient stopped at $&reached s"
  quit 1
end
wrdata replay.txt v(vx) v(vcm) v(out) v(clkc) v(plate) xcmp.dip xcmp.din xcmp.latchp xcmp.latchn v(topsw)

* the plate steps are timed for frames that open the top switch at cycle 4 from frame0 on
meas tran opening when v(topsw)=$&half fall=2
let late_ns = 1e9 * (opening - frame0 - 4e-6)
if abs(late_ns) gt 20
  echo "replay: the top switch opened $&late_ns ns away from the plate steps' frame"
  quit 1
end

let trim_code = 0
foreach name trim5 trim4 trim3 trim2 trim1 trim0
  let trim_code = 2 * trim_code + (v($name)[length(v($name)) - 1] gt half)
end
echo "trim_code = $&trim_code"

* each decision: top plate against vcm 50 ns before its evaluation starts, and out 20 ns before
* the rising edge that reads it
let wrong = 0
let above = 1e3
let below = -1e3
let f = 0
while f lt 2
  let k = 1
  while k le 10
    let start = frame0 + 16e-6 * f + 1e-6 * (4 + k)
    let before = start + 0.45e-6
    let read = start + 0.98e-6
    meas tran top find v(vx) at=$&before
    meas tran common find v(vcm) at=$&before
    meas tran decided find v(out) at=$&read
    let margin = 1e3 * (top - common)
    let bit = decided gt half
    echo "frame $&f decision $&k: top plate $&margin mV from vcm, out $&bit"
    if (margin gt 0) ne bit
      let wrong = wrong + 1
    end
    if (margin gt 0) and (margin lt above)
      let above = margin
    end
    if (margin lt 0) and (margin gt below)
      let below = margin
    end
    let k = k + 1
  end
  let f = f + 1
end
echo "wrong_decisions = $&wrong"
echo "margin_above_mv = $&above"
echo "margin_below_mv = $&below"
rusage time traniter tranpoints
.endc
.end
