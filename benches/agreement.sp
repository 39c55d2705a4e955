hublume agreement: eight dc inputs, (k + 0.5)/8 of the reference, converted after power-up by the whole converter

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

* column: the next dc level at each falling edge of SAMPLE_OUT after calibration, counted by a
* ripple counter of toggle flip-flops; select3 rises once the eighth level has been sampled
.model column_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model column_out dac_bridge out_low=0 out_high={vddd}
.model column_invert d_inverter
.model column_toggle d_tff ic=0
acolin [sample_out cal_done] [sample_out_d cal_done_d] column_in
acolclk sample_out_d next_d column_invert
acol0 cal_done_d next_d null null select0_d select0_n column_toggle
acol1 cal_done_d select0_n null null select1_d select1_n column_toggle
acol2 cal_done_d select1_n null null select2_d select2_n column_toggle
acol3 cal_done_d select2_n null null select3_d select3_n column_toggle
acolout [select3_d select2_d select1_d select0_d] [select3 select2 select1 select0] column_out
bcolumn column 0 v = vref * (4 * (v(select2) > vddd/2) + 2 * (v(select1) > vddd/2) + (v(select0) > vddd/2) + 0.5) / 8
rfollower column vin 20k

* the run ends 350 ns after the eighth code
bwatch watch_src 0 v = (v(select3) > vddd/2) * (v(dvalid) > 0.75*vddd)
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
save watch vddd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.topsw
save select3 select2 select1 select0 vin xdut.xcore.vx vcm xdut.clkc cal_done
stop when v(watch) > 0.5
tran 100n 200u 0 $&tmax
wrdata agreement.txt vddd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.topsw select3 select2 select1 select0 vin
wrdata agreement_analog.txt vin xdut.xcore.vx vcm xdut.clkc cal_done
rusage time traniter tranpoints
.endc
.end
