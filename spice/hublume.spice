* hublume macro: analog core, controller co-simulated in icarus, kit standard cells as its i/o
* The analog blocks' controls are driven by sg13g2 buffers on VDDD. The macro's outputs come
* straight from the bridge at the vddd level, because no analog block hangs on them.

.subckt hublume VIN VREF VCM CLK VDDA VDDD VSS DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+ DOUT1 DOUT0 DVALID CAL_DONE SAMPLE_OUT

xcore VIN VREF VCM VDDA VSS SAMPLE TOPSW EN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CLKC TRIM5 TRIM4 TRIM3
+ TRIM2 TRIM1 TRIM0 CAL OUT RST_N hublume_core

* logic input cells. The clock reaches the controller's bridge directly, with its pin load: an input
* buffer there drove only the controller's model and cost about 45 time points an edge
xiout OUT_I OUT VDDD VSS sg13g2_buf_1
xirst RST_I RST_N VDDD VSS sg13g2_buf_1
xwclk CLK VSS cparasitic c=3f

* controller; d_cosim lists each port from its highest bit, so clk comes last and dout9 first
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hublume_cosim.vvp"]
ain [OUT_I RST_I CLK] [out_d rst_d clk_d] logic_in
actrl [out_d rst_d clk_d] [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d d9_d d8_d d7_d d6_d d5_d d4_d
+ d3_d d2_d d1_d d0_d sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d]
+ controller
aout [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d trim5_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ sample_out_d dvalid_d cal_done_d cal_d clkc_d en_d topsw_d sample_d] [DOUT9 DOUT8 DOUT7 DOUT6
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b d9_b d8_b d7_b
+ d6_b d5_b d4_b d3_b d2_b d1_b d0_b SAMPLE_OUT DVALID CAL_DONE cal_b clkc_b en_b topsw_b sample_b]
+ logic_out

* control buffers
xotrim5 TRIM5 trim5_b VDDD VSS sg13g2_buf_2
xotrim4 TRIM4 trim4_b VDDD VSS sg13g2_buf_2
xotrim3 TRIM3 trim3_b VDDD VSS sg13g2_buf_2
xotrim2 TRIM2 trim2_b VDDD VSS sg13g2_buf_2
xotrim1 TRIM1 trim1_b VDDD VSS sg13g2_buf_2
xotrim0 TRIM0 trim0_b VDDD VSS sg13g2_buf_2
xod9 D9 d9_b VDDD VSS sg13g2_buf_2
xod8 D8 d8_b VDDD VSS sg13g2_buf_2
xod7 D7 d7_b VDDD VSS sg13g2_buf_2
xod6 D6 d6_b VDDD VSS sg13g2_buf_2
xod5 D5 d5_b VDDD VSS sg13g2_buf_2
xod4 D4 d4_b VDDD VSS sg13g2_buf_2
xod3 D3 d3_b VDDD VSS sg13g2_buf_2
xod2 D2 d2_b VDDD VSS sg13g2_buf_2
xod1 D1 d1_b VDDD VSS sg13g2_buf_2
xod0 D0 d0_b VDDD VSS sg13g2_buf_2
xocal CAL cal_b VDDD VSS sg13g2_buf_2
xoclkc CLKC clkc_b VDDD VSS sg13g2_buf_2
xoen EN en_b VDDD VSS sg13g2_buf_2
xotopsw TOPSW topsw_b VDDD VSS sg13g2_buf_2
xosample SAMPLE sample_b VDDD VSS sg13g2_buf_2
.ends hublume
