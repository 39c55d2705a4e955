d_cosim bit order of hublume_cosim

* Run from the repository root after make rtl, with ngspice -b tests/cases/cosim_map.sp.
* sim_args is resolved from the directory in which ngspice runs.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vddd=1.2
vddd vddd 0 {vddd}

* clock, 1 MHz with 5 ns edges, rising at 0.5 us and every 1 us after
vclk clk 0 pwl(0 {vddd} 5n 0 0.5u 0 0.505u {vddd} 1u {vddd}) r=0

* released at 2.2 us, so rising edge n after release is at n + 1.5 us
vrst rst_n 0 pwl(0 0 2.2u 0 2.21u {vddd})

* The trim decisions at edges 35 to 40 read 0 0 1 0 1 1 (trim 110100), and the frame
* decisions at edges 47 to 56 read 1 for bits 9 to 1 and 0 for bit 0 (code 1).
vcmp comp_out 0 pwl(0 0 38.1u 0 38.105u {vddd} 39.1u {vddd} 39.105u 0 40.1u 0 40.105u {vddd}
+ 57.1u {vddd} 57.105u 0)

* Thresholds are equal because a bridge output between them is x, and Icarus takes 0 to x
* and x to 1 as two rising edges of clk.
.model fromsrc adc_bridge in_low=0.6 in_high=0.6
.model tobuf dac_bridge out_low=0 out_high=1.2
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/hublume_cosim.vvp"]

ain [comp_out rst_n clk] [comp_out_d rst_n_d clk_d] fromsrc

* The first node of each list is the highest bit of its vector, so in[0] (clk) comes last
* and out[33] (dout9) first.
actrl [comp_out_d rst_n_d clk_d]
+ [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d] ctrl

abridge
+ [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d]
+ [dout9_b dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b
+  trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b
+  d9_b d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b
+  sample_out_b dvalid_b cal_done_b cal_b clkc_b en_b topsw_b sample_b] tobuf

.subckt out_stage a x vdd vss
xbuf x a vdd vss sg13g2_buf_2
cload x vss 10f
.ends

xo_dout9 dout9_b dout9 vddd 0 out_stage
xo_dout8 dout8_b dout8 vddd 0 out_stage
xo_dout7 dout7_b dout7 vddd 0 out_stage
xo_dout6 dout6_b dout6 vddd 0 out_stage
xo_dout5 dout5_b dout5 vddd 0 out_stage
xo_dout4 dout4_b dout4 vddd 0 out_stage
xo_dout3 dout3_b dout3 vddd 0 out_stage
xo_dout2 dout2_b dout2 vddd 0 out_stage
xo_dout1 dout1_b dout1 vddd 0 out_stage
xo_dout0 dout0_b dout0 vddd 0 out_stage
xo_trim5 trim5_b trim5 vddd 0 out_stage
xo_trim4 trim4_b trim4 vddd 0 out_stage
xo_trim3 trim3_b trim3 vddd 0 out_stage
xo_trim2 trim2_b trim2 vddd 0 out_stage
xo_trim1 trim1_b trim1 vddd 0 out_stage
xo_trim0 trim0_b trim0 vddd 0 out_stage
xo_d9 d9_b d9 vddd 0 out_stage
xo_d8 d8_b d8 vddd 0 out_stage
xo_d7 d7_b d7 vddd 0 out_stage
xo_d6 d6_b d6 vddd 0 out_stage
xo_d5 d5_b d5 vddd 0 out_stage
xo_d4 d4_b d4 vddd 0 out_stage
xo_d3 d3_b d3 vddd 0 out_stage
xo_d2 d2_b d2 vddd 0 out_stage
xo_d1 d1_b d1 vddd 0 out_stage
xo_d0 d0_b d0 vddd 0 out_stage
xo_sample_out sample_out_b sample_out vddd 0 out_stage
xo_dvalid dvalid_b dvalid vddd 0 out_stage
xo_cal_done cal_done_b cal_done vddd 0 out_stage
xo_cal cal_b cal vddd 0 out_stage
xo_clkc clkc_b clkc vddd 0 out_stage
xo_en en_b en vddd 0 out_stage
xo_topsw topsw_b topsw vddd 0 out_stage
xo_sample sample_b sample vddd 0 out_stage

.save clk dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ trim5 trim4 trim3 trim2 trim1 trim0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ sample_out dvalid cal_done cal clkc en topsw sample

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 10n 60u
linearize

* buses read in instance order at 59.2 us, each bit taken as 1 above half of vddd
let index = 5920
let time_us = time[index] * 1e6
echo "time_us = $&time_us"
let word = 0
foreach name dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
  let word = 2 * word + (v($name)[index] gt 0.6)
end
echo "dout = $&word"
let word = 0
foreach name trim5 trim4 trim3 trim2 trim1 trim0
  let word = 2 * word + (v($name)[index] gt 0.6)
end
echo "trim = $&word"

* start-up, as rising edges after release
meas tran topsw_open when v(topsw)=0.6 fall=1
meas tran cal_fall when v(cal)=0.6 fall=1
meas tran cal_done_rise when v(cal_done)=0.6 rise=1
meas tran dvalid_rise when v(dvalid)=0.6 rise=1
let topsw_open_edge = (topsw_open - 1.5u) / 1u
let cal_done_edge = (cal_done_rise - 1.5u) / 1u
let first_dvalid_edge = (dvalid_rise - 1.5u) / 1u
echo "topsw_open_edge = $&topsw_open_edge"
echo "cal_done_edge = $&cal_done_edge"
echo "first_dvalid_edge = $&first_dvalid_edge"

* first frame, cycle 0 at edge 41 (42.5 us); times as frame cycles
meas tran sample_close when v(sample)=0.6 rise=1
meas tran sample_open when v(sample)=0.6 fall=1 td=43u
meas tran topsw_close when v(topsw)=0.6 rise=1 td=42u
meas tran topsw_reopen when v(topsw)=0.6 fall=1 td=43u
meas tran en_release when v(en)=0.6 fall=1
meas tran en_apply when v(en)=0.6 rise=1 td=43u
meas tran en_frame_release when v(en)=0.6 fall=1 td=48u
meas tran clkc_first when v(clkc)=0.6 rise=1 td=42.5u
meas tran clkc_first_fall when v(clkc)=0.6 fall=1 td=42.5u
meas tran clkc_tenth when v(clkc)=0.6 rise=10 td=42.5u
meas tran clkc_last_fall when v(clkc)=0.6 fall=10 td=42.5u
meas tran sample_out_fall when v(sample_out)=0.6 fall=1 td=43u
meas tran d9_first when v(d9)=0.6 rise=1
meas tran d0_first when v(d0)=0.6 rise=1
meas tran clkc_search_first when v(clkc)=0.6 rise=1
meas tran clkc_search_sixth when v(clkc)=0.6 rise=6
let frame = 42.5u
let en_release_cycle = (en_release - frame) / 1u
echo "en_release_cycle = $&en_release_cycle"
let sample_close_cycle = (sample_close - frame) / 1u
echo "sample_close_cycle = $&sample_close_cycle"
let topsw_close_cycle = (topsw_close - frame) / 1u
echo "topsw_close_cycle = $&topsw_close_cycle"
let topsw_open_cycle = (topsw_reopen - frame) / 1u
echo "topsw_open_cycle = $&topsw_open_cycle"
let sample_open_cycle = (sample_open - frame) / 1u
echo "sample_open_cycle = $&sample_open_cycle"
let en_apply_cycle = (en_apply - frame) / 1u
echo "en_apply_cycle = $&en_apply_cycle"
let sample_out_fall_cycle = (sample_out_fall - frame) / 1u
echo "sample_out_fall_cycle = $&sample_out_fall_cycle"
let d9_trial_cycle = (d9_first - frame) / 1u
echo "d9_trial_cycle = $&d9_trial_cycle"
let d0_trial_cycle = (d0_first - frame) / 1u
echo "d0_trial_cycle = $&d0_trial_cycle"
let clkc_first_rise_cycle = (clkc_first - frame) / 1u
echo "clkc_first_rise_cycle = $&clkc_first_rise_cycle"
let clkc_first_fall_cycle = (clkc_first_fall - frame) / 1u
echo "clkc_first_fall_cycle = $&clkc_first_fall_cycle"
let clkc_tenth_rise_cycle = (clkc_tenth - frame) / 1u
echo "clkc_tenth_rise_cycle = $&clkc_tenth_rise_cycle"
let clkc_tenth_fall_cycle = (clkc_last_fall - frame) / 1u
echo "clkc_tenth_fall_cycle = $&clkc_tenth_fall_cycle"
let dvalid_cycle = (dvalid_rise - frame) / 1u
echo "dvalid_cycle = $&dvalid_cycle"
let en_frame_release_cycle = (en_frame_release - frame) / 1u
echo "en_frame_release_cycle = $&en_frame_release_cycle"
let clkc_search_first_edge = (clkc_search_first - 1.5u) / 1u
echo "clkc_search_first_edge = $&clkc_search_first_edge"
let clkc_search_sixth_edge = (clkc_search_sixth - 1.5u) / 1u
echo "clkc_search_sixth_edge = $&clkc_search_sixth_edge"
.endc

.end
