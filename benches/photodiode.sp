hublume pixel readout: 1 nA and 2 nA photocurrents over 200 us on 1 pF, whole converter after power-up

.include spice/hublume_core.spice
.include spice/hublume.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp=10u power_on=135u
.param integration_start=1u integration_end=201u
.param tmax=100n
.csparam tmax={tmax}

* the converter powers up, with its clock, while the pixels integrate, so that its first
* frames fall just before the integration ends
vdda vdda_src 0 pwl(0 0 {power_on} 0 {power_on+ramp} {vdd})
rdda vdda_src vdda 1
vddd vddd_src 0 pwl(0 0 {power_on} 0 {power_on+ramp} {vddd})
rddd vddd_src vddd 1
vref vref_src 0 pwl(0 0 {power_on} 0 {power_on+ramp*vref/vdd} {vref})
rref vref_src vref 100
vcm vcm_src 0 pwl(0 0 {power_on} 0 {power_on+ramp*vcm/vdd} {vcm})
rcm vcm_src vcm 100

vclk clk_src 0 pulse(0 {vddd} {power_on+0.5u} 2n 2n 498n 1u)
rclk clk_src clk 100

* pixels: ideal 1 pF photodiodes, charged by a 200 us photocurrent pulse
vintegrate integrate 0 pwl(0 0 {integration_start} 0 {integration_start+10n} 1 {integration_end} 1 {integration_end+10n} 0)
gpix1 0 pixel_1na integrate 0 1n
cpix1 pixel_1na 0 1p
rpix1 pixel_1na 0 1e14
gpix2 0 pixel_2na integrate 0 2n
cpix2 pixel_2na 0 1p
rpix2 pixel_2na 0 1e14

* column: at the falling edges of SAMPLE_OUT it steps dark, bright (0.8 V), 1 nA, 2 nA, and holds
* on bright until the integration has ended; a ripple counter of toggle flip-flops, because ngspice
* runs one icarus model at a time
varmed armed 0 pwl(0 0 {integration_end+1u} 0 {integration_end+1.01u} {vddd})
.model column_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model column_out dac_bridge out_low=0 out_high={vddd}
.model column_and d_and
.model column_invert d_inverter
.model column_toggle d_tff ic=0
acolin [armed sample_out cal_done] [armed_d sample_out_d cal_done_d] column_in
ahold [select0_d ~select1_d ~select2_d] hold_d column_and
await [hold_d ~armed_d] wait_d column_and
astep [cal_done_d ~wait_d] step_d column_and
acolclk sample_out_d next_d column_invert
acol0 step_d next_d null null select0_d select0_n column_toggle
acol1 cal_done_d select0_n null null select1_d select1_n column_toggle
acol2 cal_done_d select1_n null null select2_d select2_n column_toggle
acolout [select2_d select1_d select0_d] [select2 select1 select0] column_out
bcolumn column 0 v = (v(select0) > vddd/2) * (v(select1) < vddd/2) * (v(select2) < vddd/2) * 0.8
+ + (v(select0) < vddd/2) * (v(select1) > vddd/2) * (v(select2) < vddd/2) * v(pixel_1na)
+ + (v(select0) > vddd/2) * (v(select1) > vddd/2) * (v(select2) < vddd/2) * v(pixel_2na)

* the run ends 350 ns after the 2 nA frame's code, which the counter has passed by then
bwatch watch_src 0 v = (v(select2) > vddd/2) * (v(dvalid) > 0.75*vddd)
rwatch watch_src watch 500k
cwatch watch 0 1p

* pixel source follower output
rfollower column vin 20k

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
save select2 select1 select0 pixel_1na pixel_2na integrate vin xdut.xcore.vx vcm xdut.clkc xdut.rst_n cal_done
stop when v(watch) > 0.5
tran 100n 300u 0 $&tmax
wrdata photodiode.txt vddd dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.topsw select2 select1 select0 pixel_1na pixel_2na integrate
wrdata photodiode_analog.txt vin xdut.xcore.vx vcm xdut.clkc xdut.rst_n cal_done
meas tran cal_done_time when v(cal_done)=0.5 rise=1
let cal_done_us = cal_done_time*1e6
echo "cal_done_us = $&cal_done_us"
* simulation time, iterations and time points of this run, for the cpu table of the readme
rusage time traniter tranpoints
.endc
.end
