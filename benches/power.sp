hublume power: two dc inputs converted after power-up, analog supply and references, logic excluded

.include spice/hublume_core.spice
.include spice/hublume.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp=10u
.param tmax=100n
.csparam tmax={tmax}

vdda vdda_src 0 pwl(0 0 {ramp} {vdd})
rdda vdda_src vdda 1
vddd vddd_src 0 pwl(0 0 {ramp} {vddd})
rddd vddd_src vddd 1
vref vref_src 0 pwl(0 0 {ramp*vref/vdd} {vref})
rref vref_src vref 100
vcm vcm_src 0 pwl(0 0 {ramp*vcm/vdd} {vcm})
rcm vcm_src vcm 100

vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* column: 0.2 V, then 0.6 V from the falling edge of SAMPLE_OUT in the first frame, (k + 0.5) / 2
* of the reference, so that the two frames average the reference's charge over the range
.model column_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model column_out dac_bridge out_low=0 out_high=1
.model column_invert d_inverter
.model column_toggle d_tff ic=0
acolin [sample_out cal_done] [sample_out_d cal_done_d] column_in
acolclk sample_out_d next_d column_invert
acol0 cal_done_d next_d null null select0_d select0_n column_toggle
acol1 cal_done_d select0_n null null select1_d select1_n column_toggle
acolout [select1_d select0_d] [select1 select0] column_out
bcolumn column 0 v = vref * (v(select0) + 0.5) / 2
rfollower column vin 20k

* the run ends 350 ns after the third frame starts, once the counter has passed two
bwatch watch_src 0 v = v(select1) * (v(sample_out) > vddd/2)
rwatch watch_src watch 500k
cwatch watch 0 1p

xdut vin vref vcm clk vdda vddd 0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done sample_out hublume
cload9 dout9 0 10f
cload8 dout8 0 10f
cload7 dout7 0 10f
cload6 dout6 0 10f
cload5 dout5 0 10f
cload4 dout4 0 10f
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
cloadv dvalid 0 10f
cloadc cal_done 0 10f
cloads sample_out 0 10f

.control
set num_threads=1
save watch vddd sample_out vdda_src vref_src vcm_src vdda#branch vref#branch vcm#branch
stop when v(watch) > 0.5
tran 100n 125u 0 $&tmax
let half = v(vddd)[length(v(vddd)) - 1] / 2

* two whole frames, from the first tracking edge after calibration
meas tran frame_start when v(sample_out)=$&half rise=1
meas tran frame_end when v(sample_out)=$&half rise=3
let window = frame_end - frame_start
meas tran vdda_charge integ i(vdda) from=$&frame_start to=$&frame_end
meas tran vref_charge integ i(vref) from=$&frame_start to=$&frame_end
meas tran vcm_charge integ i(vcm) from=$&frame_start to=$&frame_end
let vdda_uw = -1e6 * vdda_charge * v(vdda_src)[length(v(vdda_src)) - 1] / window
let vref_uw = -1e6 * vref_charge * v(vref_src)[length(v(vref_src)) - 1] / window
let vcm_uw = -1e6 * vcm_charge * v(vcm_src)[length(v(vcm_src)) - 1] / window
let total_uw = vdda_uw + vref_uw + vcm_uw * (vcm_uw gt 0)
let window_us = window * 1e6
echo "window_us = $&window_us"
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"
echo "total_uw = $&total_uw"
* simulation time, iterations and time points of this run, for the cpu table of the readme
rusage time traniter tranpoints
.endc
.end
