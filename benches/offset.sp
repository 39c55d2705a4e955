Hublume comparator offset after power-up calibration, searched by the controller's own conversion

* benches/offset.py runs this deck: it sets step_ceiling, stop_time, the scales of the codes and
* the noise's transconductance, and writes the sources vcm_src, draws, search_gate, fixed_gate,
* noise_gate, dither and hold for the frames that it measures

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
* supplies rise in 200 ns: a step from rest stopped sample 2 at fast at its first time point
vdda vdda 0 pwl(0 0 200n {vdd})
vddd vddd 0 pwl(0 0 200n {vddd})
vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd})

* top plate: one mim of the cdac's total area, sampled on vcm by the top switch
rcm vcm_src vcm 100
xcvcm vcm 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
xtop vx vcm topsw vdda 0 top_switch
xcdac vx 0 cap_cmim w=65.6e-6 l=65.6e-6 m=1

* comparator noise: the calibration's draws, one a decision, changed in precharge and held through
* the evaluation. in a noise frame the controller's code sets it instead, 8 sigma over the codes.
* v(noise) is input-referred and enters as a differential current on the first stage's outputs, at
* the transconductance that the .noise run refers with, so that the decisions test that referral
bnoise_src noise 0 v = v(draws) + v(noise_gate) * ({noise_step} * v(code) - {noise_zero})
bnoise xdut.dip xdut.din i = {noise_siemens} / 2 * v(noise)

* inn through its own 100 ohm and 1 pf. in a search frame the controller's code sets it, 10 uv a
* code and 5.12 mv at code 0, so the conversion settles on the trip. in a noise frame the code of
* the first frame, held, sets the trip and dither a level about it. in calibration inn is vcm
vcm_ref cm_ref 0 {vcm}
bcode code 0 v = (512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3)
+ + 4*v(d2) + 2*v(d1) + v(d0)) / {vddd}
bheld held 0 v = (512*v(held9) + 256*v(held8) + 128*v(held7) + 64*v(held6) + 32*v(held5)
+ + 16*v(held4) + 8*v(held3) + 4*v(held2) + 2*v(held1) + v(held0)) / {vddd}
bdout dout 0 v = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {vddd}
binn inn_src 0 v = v(cm_ref) + v(search_gate) * ({code_zero} - {code_step} * v(code))
+ + v(fixed_gate) * ({code_zero} - {code_step} * (v(held) + 0.5)) - v(dither)
rinn inn_src inn 100
xcinn inn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

xdut vx inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator

* controller with the kit's cells as its i/o, except the clock. the controller takes it from the
* 100 ohm source, because the kit's input buffer drove only the controller's model and cost about
* 60 time points an edge, 40% of a mismatch run
xiout out_i out vddd 0 sg13g2_buf_1
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hublume_cosim.vvp"]
ain [out_i rst_n clk hold] [out_d rst_d clk_d hold_d] logic_in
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

* d, dout and the held code as voltages for the bench alone
aout_code [d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dout9_d dout8_d dout7_d dout6_d dout5_d
+ dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] logic_out

* the first frame's code, held for the noise frames
.model hold_latch d_dlatch
ahold9 dout9_d hold_d NULL NULL held9_d NULL hold_latch
ahold8 dout8_d hold_d NULL NULL held8_d NULL hold_latch
ahold7 dout7_d hold_d NULL NULL held7_d NULL hold_latch
ahold6 dout6_d hold_d NULL NULL held6_d NULL hold_latch
ahold5 dout5_d hold_d NULL NULL held5_d NULL hold_latch
ahold4 dout4_d hold_d NULL NULL held4_d NULL hold_latch
ahold3 dout3_d hold_d NULL NULL held3_d NULL hold_latch
ahold2 dout2_d hold_d NULL NULL held2_d NULL hold_latch
ahold1 dout1_d hold_d NULL NULL held1_d NULL hold_latch
ahold0 dout0_d hold_d NULL NULL held0_d NULL hold_latch
aout_held [held9_d held8_d held7_d held6_d held5_d held4_d held3_d held2_d held1_d held0_d]
+ [held9 held8 held7 held6 held5 held4 held3 held2 held1 held0] logic_out

.control
set num_threads=1
save vddd out noise trim5 trim4 trim3 trim2 trim1 trim0 cal topsw clkc vx inn vcm
+ xdut.dip xdut.din xdut.latchp xdut.latchn cm_ref inn_src code held dout dvalid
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
wrdata offset_waves v(vddd) v(out) v(noise) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(cal) v(topsw) v(clkc) v(vx) v(inn) v(vcm) v(xdut.dip) v(xdut.din) v(xdut.latchp) v(xdut.latchn)
+ v(cm_ref) v(inn_src) v(code) v(held) v(dout) v(dvalid)
rusage time
quit 0
.endc
.end
