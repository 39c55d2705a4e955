Comparator input-referred noise, an estimate from .noise at the mid-evaluation point
* ngspice has no periodic noise analysis, and its devices are silent in a
* transient. The comparator's own first stage is therefore held at the midpoint
* of its integration ramp with the clock high, and its differential drain-current
* noise, referred to INP, is weighted by the sinc squared response of an
* integration window as long as the one that the transient measures, from 1 Hz
* to 1 GHz. The figure is an estimate, not a simulation of the clocked circuit.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* integration settings as in the trim testbench; the default
* sparse solver is kept because klu breaks .noise
.option method=gear trtol=1 abstol=1e-14
.param tmax=1n
.csparam tmax={tmax}
.nodeset v(out)=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* the comparator at mid code, clocked as in the converter
vclock clock_source 0 dc 0 pulse(0 {vddd} 20n 2n 2n 500n 1u)
xclock clk clock_source vddd 0 sg13g2_buf_2
vtrim5 trim5_source 0 {vddd}
vtrim_low trim_low_source 0 0
xtrim5 trim5 trim5_source vddd 0 sg13g2_buf_2
xtrim4 trim4 trim_low_source vddd 0 sg13g2_buf_2
xtrim3 trim3 trim_low_source vddd 0 sg13g2_buf_2
xtrim2 trim2 trim_low_source vddd 0 sg13g2_buf_2
xtrim1 trim1 trim_low_source vddd 0 sg13g2_buf_2
xtrim0 trim0 trim_low_source vddd 0 sg13g2_buf_2
xcal cal trim_low_source vddd 0 sg13g2_buf_2
vcm cm_source 0 {vcm}
rcm cm_source inn 100 noisy=0
xcm inn 0 cap_cmim w=25.8u l=25.8u
vtop top_source 0 dc {vcm} ac 1
rtop top_source inp 1g noisy=0
xtop inp 0 cap_cmim w=65.8u l=65.8u
xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator
xlogic out_logic out vddd 0 sg13g2_buf_2

* holds on the first stage's outputs, open in the transient
vhold_p hold_p 0 dc {vdd}
vhold_n hold_n 0 dc {vdd}
vsense_p hold_p sense_p 0
vsense_n hold_n sense_n 0
rhold_p sense_p xdut.dip 1e15 noisy=0
rhold_n sense_n xdut.din 1e15 noisy=0

* differential drain current as a voltage, 100 kohm transresistance
hcurrent_p current_p 0 vsense_p 1e5
hcurrent_n current_n 0 vsense_n 1e5

.control
set num_threads=1
save v(clk) v(xdut.dip) v(xdut.din) v(xdut.latchp) v(xdut.latchn) v(vdda)

* integration window: clock edge to the first latch output reaching a tenth of the supply
tran 1n 300n 0 $&tmax
let supply = v(vdda)[0]
let latch_sum = v(xdut.latchp) + v(xdut.latchn)
let stage_mean = (v(xdut.dip) + v(xdut.din))/2
meas tran clock_edge when v(clk)=$&supply/2 rise=1
let tenth = supply/10
meas tran commit when latch_sum=$&tenth rise=1
meas tran stage_end find stage_mean when latch_sum=$&tenth rise=1
wrdata noise_transient v(clk) v(xdut.dip) v(xdut.din) v(xdut.latchp) v(xdut.latchn)
setplot const
let window = tran1.commit - tran1.clock_edge
let middle = (tran1.supply + tran1.stage_end)/2
let clock_high = tran1.supply
destroy tran1
delete all

* clock high, dip and din held at the mid-evaluation voltage, inp driven by the
* noise analysis' input through 1 ohm in place of 1 g
alter vclock dc = $&clock_high
alter vhold_p dc = $&middle
alter vhold_n dc = $&middle
alter rhold_p = 1e-3
alter rhold_n = 1e-3
alter rtop = 1
noise v(current_p, current_n) vtop dec 20 1 1g

* weight the densities by the integration window
setplot noise1
let frequency_hz = real(frequency)
let argument = pi*frequency_hz*window
let weight = (sin(argument)/argument)^2
let weighted = weight*inoise_spectrum^2
let cumulative = integ(weighted)
let total = 1e6*sqrt(cumulative[length(cumulative) - 1])
let weighted_output = weight*onoise_spectrum^2
let cumulative_output = integ(weighted_output)
let current_na = 1e9*sqrt(cumulative_output[length(cumulative_output) - 1])/1e5
let density_nv = 1e9*inoise_spectrum[140]
let window_ns = 1e9*window
let middle_v = middle
let density_1hz_uv = 1e6*inoise_spectrum[0]
echo "window_ns = $&window_ns"
echo "drain_v = $&middle_v"
echo "density_10mhz_nv = $&density_nv"
echo "density_1hz_uv = $&density_1hz_uv"
echo "output_na_rms = $&current_na"
echo "input_uv_rms = $&total"
.endc
.end
