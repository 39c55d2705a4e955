Controller cells below the kit's lowest Liberty supply: flip-flop and gate delays on transistors
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the routed controller's worst hold path at the slow Liberty corner: a dfrbpq_1 whose Q goes
* through one nand2b_1 into the next flip-flop's D, clocked through a buffer of the clock tree
vsupply vdd_cells 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclock clk clock_source vdd_cells 0 sg13g2_buf_8
vdata data 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vreset reset_b 0 {vdd}
xfirst q clk data reset_b vdd_cells 0 sg13g2_dfrbpq_1
xgate y gate_a_n q vdd_cells 0 sg13g2_nand2b_1
vgate_a_n gate_a_n 0 0
xsecond q2 clk y reset_b vdd_cells 0 sg13g2_dfrbpq_1

* routed loads, about ten times the pin capacitance
cq q 0 10f
cy y 0 10f

.control
set num_threads=1
tran 2p 45n
let half = v(vdd_cells)[0]/2
meas tran clock_rise when v(clk)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1
meas tran y_fall when v(y)=$&half fall=1
meas tran clock_rise_late when v(clk)=$&half rise=3
meas tran q_fall when v(q)=$&half fall=1 td=30n
let clk_to_q_rise_ns = (q_rise - clock_rise)*1e9
let clk_to_q_fall_ns = (q_fall - clock_rise_late)*1e9
let nand_ns = (y_fall - q_rise)*1e9
let path_ns = clk_to_q_rise_ns + nand_ns
echo "clk_to_q_rise_ns = $&clk_to_q_rise_ns"
echo "clk_to_q_fall_ns = $&clk_to_q_fall_ns"
echo "nand_ns = $&nand_ns"
echo "path_ns = $&path_ns"
.endc
.end
