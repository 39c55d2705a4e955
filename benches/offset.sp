Hublume comparator offset after power-up calibration, top plate floating as in conversion

* benches/offset.py runs this deck: it sets noise_uv from a .noise run, step_ceiling and stop_time,
* and writes the sources vcm_src, inn_src and noise_gate for the frames that it measures

* reltol 1e-5: at 1e-4 single samples stopped with a time step too small at the onset of the
* latch's regeneration. gmin back at the simulator's default, because this deck holds one mim
* and not the cdac's 1024 (below 0.1 uv/us of drift on vx)
.option method=trap reltol=1e-5 gmin=1e-12
.csparam step_ceiling={step_ceiling}
.csparam stop_time={stop_time}

* the transient starts from rest (uic): at reltol 1e-5 the operating point of some samples failed
* in every fallback. the controller holds reset until 2.2 us and closes the top switch, so every
* node has settled long before the trim search. the nor latch starts at 0, away from its
* metastable point
.ic v(out)=0

.param release=2.2u
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd})

* top plate: one mim of the cdac's total area, sampled on vcm by the top switch
rcm vcm_src vcm 100
xcvcm vcm 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xtop vx vcm topsw vdda 0 top_switch
xcdac vx 0 cap_cmim w=65.6e-6 l=65.6e-6 m=1

* comparator noise: one gaussian draw a clock, changed in precharge and held through the evaluation
vnoise noise 0 dc 0 trrandom(2 1u 0.75u {noise_uv*1e-6} 0)
bnoise inp vx v = v(noise) * v(noise_gate)

* inn has its own 100 ohm and 1 pf, so the frame's re-sampling of vx does not cancel its levels
rinn inn_src inn 100
xcinn inn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator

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
save vddd out noise noise_gate trim5 trim4 trim3 trim2 trim1 trim0 cal topsw clkc vx inp inn vcm
+ xdut.dip xdut.din xdut.latchp xdut.latchn
tran 10n $&stop_time 0 $&step_ceiling uic

* a transient that stopped early leaves old values behind: print nothing then
if length(time) lt 2
  echo "offset: no transient"
  quit 1
end
let reached = time[length(time) - 1]
if reached lt stop_time - 1e-9
  echo "offset: the transient stopped at $&reached s"
  quit 1
end
wrdata offset_waves v(vddd) v(out) v(noise) v(noise_gate) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(cal) v(topsw) v(clkc) v(vx) v(inp) v(inn) v(vcm) v(xdut.dip) v(xdut.din) v(xdut.latchp) v(xdut.latchn)
rusage time
quit 0
.endc
.end
