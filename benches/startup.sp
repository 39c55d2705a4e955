hublume power-up: supplies ramped in ramp_us, a dc input, first valid code after calibration

.include spice/hublume_core.spice
.include spice/hublume.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param ramp_us=10 vin_dc=0.4
.param tmax=100n
.csparam tmax={tmax}
* the slowest release comes about 5 us after the ramp, and the first code 56 clocks after it
.csparam stop_time={ramp_us*1u+70u}

vdda vdda_src 0 pwl(0 0 {ramp_us*1u} {vdd})
rdda vdda_src vdda 1
vddd vddd_src 0 pwl(0 0 {ramp_us*1u} {vddd})
rddd vddd_src vddd 1
vref vref_src 0 pwl(0 0 {ramp_us*1u*vref/vdd} {vref})
rref vref_src vref 100
vcm vcm_src 0 pwl(0 0 {ramp_us*1u*vcm/vdd} {vcm})
rcm vcm_src vcm 100

vclk clk_src 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* pixel source follower at a dc level
vin vin_src 0 {vin_dc}
rfollower vin_src vin 20k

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

* the run ends 350 ns after the first code
bwatch watch_src 0 v = (v(dvalid) > 0.75*vddd) * (v(cal_done) > 0.75*vddd)
rwatch watch_src watch 500k
cwatch watch 0 1p

.control
set num_threads=1
save watch vdda vddd clk dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_done
save xdut.topsw xdut.rst_n xdut.xcore.vx vcm vin_src xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
stop when v(watch) > 0.5
tran 100n $&stop_time 0 $&tmax
wrdata startup.txt vdda vddd clk dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 cal_done xdut.topsw xdut.rst_n xdut.xcore.vx vcm vin_src xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
* simulation time, iterations and time points of this run, for the cpu table of the readme
rusage time traniter tranpoints
.endc
.end
