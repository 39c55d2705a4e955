# Controller

hublume_ctrl (rtl/hublume_ctrl.sv) runs the converter from one 1 MHz clock. After reset it waits 32 clocks with the plates in the calibration state, finds the comparator's 6-bit trim code by successive approximation, and then converts in frames of 16 clocks. One 10-bit register serves the trim search (its upper six bits) and the conversion. RST_N resets every register at once and is released through a two-stage synchroniser, so the controller leaves reset on the second rising edge after RST_N rises.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | asynchronous reset from the power-on reset, active low |
| comp_out | in | 1 | comparator decision, 1 when the top plate is above VCM plus the trip |
| sample | out | 1 | bottom plates track VIN |
| topsw | out | 1 | top plate held at VCM |
| en | out | 1 | DAC drivers enabled |
| d | out | 10 | DAC code, held at 0 through the wait and the trim search |
| clkc | out | 1 | comparator clock, high in the low half of each decision cycle |
| trim | out | 6 | trim code, the search's trial while cal is high and the held code after it |
| cal | out | 1 | calibration unit on, high from reset to the end of the trim search |
| dout | out | 10 | last code |
| dvalid | out | 1 | high for one clock after dout is updated |
| cal_done | out | 1 | high once the trim code is held |
| sample_out | out | 1 | sampling window, for the pixel column |

## Start-up and frame timing

Edges are counted as rising clock edges after rst_n is released, the first edge being edge 1.

| edge | event |
|---|---|
| 34 | topsw opens and the trim search starts with trim = 32 |
| 34 to 39 | six trim decisions, one clkc pulse in the low half of each cycle |
| 40 | cal falls, cal_done rises and the trim code is held |
| 41 | first frame: topsw closes, sample and sample_out rise |
| 45 | topsw opens, and sample falls at the next falling edge |
| 46 | sample_out falls, en rises with the MSB trial on d |
| 46 to 55 | ten decisions, MSB first |
| 56 | dout is loaded and dvalid rises (first code, against a budget of 64) |
| 57 | next frame |

Within a frame that starts at edge F, sample_out is high from F to F + 4, en falls at the falling edge before F and rises at F + 5, and dout and dvalid follow at F + 15. Because en falls half a clock before sample rises, and sample falls half a clock before en rises, the DAC drivers and the sampling switch never conduct together.

The last decision of a conversion is taken on the same edge that loads dout, so dout[0] is loaded from ~comp_out directly and not from the register.

## Trim search

The search runs on the top plate alone. topsw opens at edge 34 with d at 0 and the bottom plates at VSS, so the comparator sees its own offset. Each of the six decisions clears its trial bit when comp_out is 1 (trip too high) and keeps it when comp_out is 0. While cal is high the calibration unit shifts the trip by half a trim step, so the search ends on the code nearest to the offset instead of the code below it. The sixth decision is loaded into the hold register from ~comp_out on the edge that ends the search, in the same way as the conversion's last bit. The held code stays on trim until the next reset.

## Verification

The logic bench (`signoff sim signoff/hublume.toml logic`, benches/logic.py) compiles two testbenches with Icarus in the run folder and prints their counts.

tests/logic_tb.sv drives hublume_ctrl around the real-number core model (model/hublume_core_model.sv) with noise off. Each case sets the model's comparator offset, resets the controller, and checks the trim code held at edge 40 against the code nearest to the offset under the model's trim law, the edges of topsw, cal_done, sample_out and dvalid from the table above in every frame, and every code against floor((VIN - residual)/LSB), where the residual is the trip left by the held trim code. The cases are:

| case | checks |
|---|---|
| ideal model | codes 0, 1, 2, 255 to 257, 510 to 513, 767, 768 and 1021 to 1023 at mid-code, 0.2 V and 0.4 V read 0.01 LSB either side of the transitions to 256 and 512, 0 V, VREF, 50 mV below 0 V and 50 mV above VREF |
| offset 0.02 step either side of the middle between codes 40 and 41 | the search rounds to 40 and to 41 |
| offset 0.01 step below and above code 22's trip | 22 both times, where a search without the calibration unit keeps 21 in the first |
| odd and even codes (35, 34, 8) | the last trim bit decided either way |
| offsets 5 steps beyond either end | 63 and 0 |

dout[0] is also compared with the inverse of comp_out at the edge that loads it. The bench prints each failure and `failures = N`. Inputs that sit exactly on a transition are not used, because the model's decision there falls to rounding error.

tests/logic_reset_tb.sv is the reset test. It drives hublume_ctrl alone with a toggling comparator decision, starts with rst_n unknown, asserts it before the first clock, releases it between two edges and asserts it again in the middle of a frame. Every output is read after every clock edge and after each reset, and `unknown_outputs` counts the outputs that were x or z at any of those times.

tests/ctrl_tb.sv, run by `make check-rtl`, checks the controller against an ideal comparator at every half cycle (break-before-make of sample and en, gating of clkc, the d trial at each decision cycle) and stays alongside the logic bench.

Results of `signoff sim signoff/hublume.toml logic --out build/signoff_logic` on 2026-12-20, with model/hublume_core_model.sv of 2026-12-20 23:45:

| figure | value |
|---|---|
| failures (10 cases, 10 trim checks, 33 code checks) | 0 |
| unknown_outputs | 0 |
| CPU time | 0.2 s |

The planted fault tests/faults/logic_trim_sense.patch inverts the sense of the search's last bit. Applied with `patch -p1` to a copy of the project, the same command gave failures = 20 (every case held a trim code one away from the expected one) and unknown_outputs = 0.

## Physical implementation

The controller goes through the stock OpenROAD flow on ihp-sg13g2 with flow/config.mk and flow/constraint.sdc. Synthesis reads the SystemVerilog through yosys' built-in slang front end (SYNTH_HDL_FRONTEND = slang), which is also what `make check-rtl` elaborates. The flow repairs timing at the slow and fast Liberty corners together, and repairs again after the clock tree with the SDC read once more and the clocks propagated. flow/run.py runs the flow and its KLayout DRC from the project's root and then times the routed block in flow/slack.tcl, one corner at a time. The flow's `make lvs` fails as installed and is not run.

| constraint | value |
|---|---|
| clock | clk, 1000 ns |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 5% early and late, on cell and net delays |
| comp_out input delay | 700 ns max (the decision settles within 200 ns of the falling edge), 0 min |
| output delay | 200 ns max, 0 min, 10 fF load |
| rst_n | false path, since it only reaches the reset synchroniser |

Results of `signoff sim signoff/hublume.toml flow --out build/signoff_flow3` on 2026-12-20 (the flow limited to two threads), the same figures as two earlier runs that day with every core:

| figure | value |
|---|---|
| routing and DRC violations | 0 |
| whole-die density rules broken | 12 |
| setup slack, slow (1.08 V, 125 C) | 298.47 ns |
| hold slack, slow | 0.374 ns |
| setup slack, fast (1.32 V, -40 C) | 299.25 ns |
| hold slack, fast | 0.129 ns |
| cells (without fill) | 337, of which 56 flip-flops, 16 clock buffers and inverters, 61 repair buffers |
| die | 151 um by 151 um, 40% of the core used |
| CPU time | 201 s |

The setup slack is set by the comp_out input budget. Both corners are timed on the flow's own OpenRCX extraction at nominal RC, and signoff's block checks were not run on the controller.

The twelve density rules of the kit's minimal deck (global Activ, GatPoly and Metal1 to Metal5 density, and the coverage of Metal1 to Metal4 in any 800 um window) apply to a whole die. The block is smaller than the window, and the stock flow fills only metal, so these rules are counted apart from the violations figure and are judged once the block sits in a filled die.
