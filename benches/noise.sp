Comparator input-referred noise, an estimate from .noise at the mid-evaluation point
* ngspice has no periodic noise analysis, and its devices are silent in a
* transient. The first stage is therefore held at the midpoint of its
* integration ramp, and its .noise density referred to the input is weighted
* by the sinc squared response of an integration window as long as the one
* that the transient measures, from 1 Hz to 1 GHz. The figure is an estimate,
* not a simulation of the clocked circuit.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* integration settings as in the trim testbench; the default
* sparse solver is kept because klu breaks .noise
.option method=gear trtol=1 abstol=1e-14
.nodeset v(out)=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* the comparator at mid code, clocked as in the converter
vclock clock_source 0 pulse(0 {vddd} 20n 2n 2n 500n 1u)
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
rcm cm_source inn 100
xcm inn 0 cap_cmim w=25.8u l=25.8u
vtop top_source 0 {vcm}
rtop top_source inp 1g
xtop inp 0 cap_cmim w=65.8u l=65.8u
xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 cal out vdda 0 comparator
xlogic out_logic out vddd 0 sg13g2_buf_2

* first stage of the comparator with the same device sizes, its drains held
* at the mid-evaluation voltage; the tail switch is on
vgate_p gate_p 0 dc {vcm} ac 1
vgate_n gate_n 0 dc {vcm}
vdrain_p drain_p 0 dc {vdd}
vdrain_n drain_n 0 dc {vdd}
vsense_p drain_p drain_p_sense 0
vsense_n drain_n drain_n_sense 0
xpair_p drain_p_sense gate_p stage_tail 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
xpair_n drain_n_sense gate_n stage_tail 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
xswitch stage_tail vdda stage_feed 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlimit stage_feed vdda 0 0 sg13_lv_nmos w=0.15u l=7u ng=1 m=1

* differential drain current as a voltage, 100 kohm transresistance
hcurrent_p current_p 0 vsense_p 1e5
hcurrent_n current_n 0 vsense_n 1e5

.control
set num_threads=1
save v(clk) v(xdut.dip) v(xdut.din) v(xdut.latchp) v(xdut.latchn) v(vdda)

* integration window: clock edge to the first latch output reaching a tenth of the supply
tran 1n 300n 0 1n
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
destroy tran1
delete all

alter vdrain_p dc = $&middle
alter vdrain_n dc = $&middle
noise v(current_p, current_n) vgate_p dec 20 1 1g

* weight the input-referred density by the integration window
setplot noise1
let frequency_hz = real(frequency)
let argument = pi*frequency_hz*window
let weight = (sin(argument)/argument)^2
let weighted = weight*inoise_spectrum^2
let cumulative = integ(weighted)
let total = 1e6*sqrt(cumulative[length(cumulative) - 1])
let density_nv = 1e9*inoise_spectrum[140]
let window_ns = 1e9*window
let middle_v = middle
let density_1hz_uv = 1e6*inoise_spectrum[0]
echo "window_ns = $&window_ns"
echo "drain_v = $&middle_v"
echo "density_10mhz_nv = $&density_nv"
echo "density_1hz_uv = $&density_1hz_uv"
echo "input_uv_rms = $&total"
.endc
.end
