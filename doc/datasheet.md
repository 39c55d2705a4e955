# Hublume 10-bit 62.5 kS/s SAR ADC

Hublume is a single-ended successive-approximation ADC macro for IHP SG13G2, built on sg13_lv devices for a 1.0 to 1.3 V supply and 0 to 70 C. It is the column converter of a photodiode-based subretinal implant and digitises each pixel's integration voltage, from which the stimulus controller sets that pixel's biphasic current. At every power-up it trims its own comparator offset with the same controller and register that run conversion, so its accuracy holds down to a 1.0 V supply.

| parameter | value |
|---|---|
| resolution | 10 bits, 1 LSB = VREF/1024 = 781.25 uV |
| conversion rate | 62.5 kS/s, 16 cycles of a 1 MHz clock |
| input | single-ended, 0 to 0.8 V, from the pixel's source follower (20 kohm) |
| supplies | VDDA and VDDD, 1.0 to 1.3 V; 0 to 70 C |
| references | VREF = 0.8 V and VCM = 0.65 V, from outside the macro |
| start-up | first valid code 56 clocks after the power-on reset releases, offset calibration included |
| power | 0.60 uW at 1.2 V, 27 C, analog supply and references, logic excluded |
| devices | sg13_lv MOS, cap_cmim; no resistor, no bipolar device |

The power and start-up figures come from the sign-off run named under Electrical characteristics.

## Block diagram

```
VIN ─┬─ sample_switch x11 ─┬─ bottom plates ── cdac (1024 x C_U) ── VX ─┬─ comparator INP
     │                     └─ cdac_driver x11 (VREF or VSS)            │        │ INN ── VCM (+1 pF)
VCM ─┴──────────────────────────────── top_switch ─────────────────────┘        │ TRIM[5:0] CAL
por ── RST_N ─┐                                                                  │ OUT
CLK ──────────┴── controller ── SAMPLE TOPSW EN D[9:0] CLKC TRIM CAL ────────────┘ DOUT[9:0] DVALID CAL_DONE SAMPLE_OUT
```

The input is sampled on the bottom plates of a binary-weighted DAC of 1024 cap_cmim units (2 x 2 um, each its own instance) while the top plate VX is held on VCM. The plates are then driven to VREF or VSS by the successive-approximation code, and VX − VCM = (DAC − VIN)·C_T/(C_T + C_P), so the top plate's parasitic C_P scales the residue and moves no decision.

The comparator is an NMOS-input double-tail latch. Its second stage resets low and drives a NOR set-reset latch, so OUT holds through precharge. Six binary-weighted MOS capacitors on each first-stage output (DIN's driven by the complement of the code) move the trip point over more than ±25 mV, and one more unit on DIP, present only while CAL is high, moves it by half a step so that the trim search rounds instead of truncating. The comparator and its trim bank are drawn and every figure that holds the comparator comes from its extraction.

The power-on reset compares two taps of a ladder of nine equal PMOS diodes, so its trip is a fraction of the supply rather than a threshold, and it releases RST_N through a delay and a Schmitt trigger. When the supply falls, a charge kept on a small capacitor (HOLD) drives a clear line once VDDA is a threshold below it, and the clear returns the detector's output, its inverter, RST_N, the copy mirror and the two detector taps to their discharged levels, so that a ramp after a power-down starts as one from rest. The clear fades within microseconds of the fall and is held low while the supply is up.

The controller (doc/controller.md) is synthesisable SystemVerilog. It runs both the trim search and conversion with one 10-bit register.

| block | file | content |
|---|---|---|
| sample_switch | cells/sample_switch.sch | transmission gate with its own gate inverter, one per plate, scaled with the plate |
| top_switch | cells/top_switch.sch | transmission gate between VX and VCM |
| cdac | cells/cdac.sch | 1024 units, binary 1, 1, 2 ... 512; B0 is the dummy |
| cdac_driver | cells/cdac_driver.sch | bottom plate to VREF or VSS while EN, released otherwise |
| comparator | cells/comparator.sch, layout/comparator.tcl | double-tail latch, trim bank, NOR output latch; 61 devices, 43.7 x 26.2 um |
| por | cells/por.sch | MOS-only power-on reset |
| analog core | spice/hublume_core.spice | the blocks above, VCM decoupling, estimated wire loads |
| macro | spice/hublume.spice | core, controller, output buffers (sg13g2_buf_2) on VDDD |
| controller | rtl/hublume_ctrl.sv | trim search, conversion, frame timing |

## Ports

| pin | direction | description |
|---|---|---|
| VDDA | supply | analog supply, 1.0 to 1.3 V |
| VDDD | supply | controller and output buffers, 1.0 to 1.3 V |
| VSS | supply | ground |
| VIN | in | 0 to 0.8 V; above VREF reads 1023, below 0 V reads 0 |
| VREF | in | 0.8 V, 100 ohm source or less |
| VCM | in | 0.65 V, 100 ohm source or less; decoupled inside by 1 pF |
| CLK | in | 1 MHz, 50% duty |
| DOUT[9:0] | out | last code, updated at the rising edge of frame cycle 15 |
| DVALID | out | high for one clock after DOUT is updated |
| CAL_DONE | out | high once the trim code is held, until the next power-up |
| SAMPLE_OUT | out | high from frame cycle 0 until the rising edge of cycle 5; the column may change pixels only while it is low |

## Operating conditions

| item | condition |
|---|---|
| supplies | VDDA and VDDD are one rail at the macro, 1.0 to 1.3 V, and ramp together within 50 mV. The power-on reset watches VDDA while the controller and the core's control buffers run on VDDD |
| pixel follower | settles a full-scale step on the sampling array within the 4 us track (below) |
| references | VREF 0.8 V and VCM 0.65 V, each from 100 ohm or less |
| clock | 1 MHz, 50% duty, running from power-up |
| temperature | 0 to 70 C |

At the start of a frame the bottom plates still hold the previous conversion's DAC state, so the column presents the sampling array with a step of up to the full 0.8 V. Settling to half an LSB takes 7.6 time constants in the 4 us track, so the follower's output resistance in series with the sampling switches must stay below about 70 kohm at slow, where the array with its wiring is 7.5 pF (MIM at its worst case). The benches keep the specification's 20 kohm model, a time constant of 144 ns at slow (the model's parameter run at slow, 2026-12-21). A follower whose bias current slews part of the step must also deliver 6 pC, for example in 0.6 us at 10 uA.

## Transfer

The code is floor(VIN/LSB), clipped to 0 and 1023. Code k covers VIN from k·LSB to (k + 1)·LSB. A pixel integrating 1 nA for 200 us on 1 pF (0.2 V) reads 256, and 2 nA (0.4 V) reads 512.

## Timing

A conversion frame is 16 clocks. Cycles are counted from the rising edge that starts the frame.

| cycle | action |
|---|---|
| 0 to 3 | track: the sampling switches and the top switch are closed, the DAC drivers released (4 us) |
| 4 | the top switch opens at the rising edge and the sampling switches at the falling edge |
| 5 to 14 | one decision each, MSB first: the trial bit is applied at the rising edge, the comparator evaluates in the low half of the clock, and the decision is registered at the next rising edge |
| 15 | DOUT is loaded and DVALID rises at the rising edge |

SAMPLE_OUT falls at cycle 5, after the sampling switches have opened, so a column multiplexer that changes pixels at its falling edge gives each pixel 11 clocks to settle before the next sampling edge.

Start-up is counted in rising clock edges after RST_N rises:

| edge | event |
|---|---|
| 1 to 33 | reset synchroniser and a 32-clock wait with the plates in the calibration state (sampling switches open, every plate on VSS, top switch closed, CAL high) |
| 34 to 39 | the top switch opens and six trim decisions follow, MSB first |
| 40 | CAL falls, CAL_DONE rises and the trim code is held |
| 41 | the first frame starts |
| 56 | the first valid code, with DVALID |

## Electrical characteristics

Every figure below comes from one sign-off run, `signoff run signoff/hublume.toml` and `signoff run signoff/comparator.toml` as `.ci/run` started them on a clean clone of commit e5f9bdd with an empty HOME, on 2026-12-22 from 02:08 UTC (31 minutes on this machine's 8 cores, both ending SIGNOFF PASS). Corners: tt is typical, 1.2 V, 27 C; slow is ss, 1.0 V, 0 C with worst-case passives; fast is ff, 1.3 V, 70 C with best-case passives. "Worst" is the figure furthest from the limit over the corners, ramps, temperatures and samples that the row names. The source says what was simulated: "extraction" is the whole converter or the comparator with the comparator's extracted layout and the other blocks from their schematics with estimated wire loads, "schematic" a block from its schematic, and "model" the real-number model with parameters measured at the same corner and seed.

### Converter on transistors

| row | limit | worst | where | source |
|---|---|---|---|---|
| photodiode_1na_typical, code error for 1 nA over 200 us on 1 pF | ±3 LSB | 0 (256) | tt | extraction |
| photodiode_2na_typical, code error for 2 nA | ±3 LSB | 0 (512) | tt | extraction |
| photodiode_1na | ±3 LSB | +1 (257) at fast; 256 at tt and slow | every corner | extraction |
| photodiode_2na | ±3 LSB | +1 (513) at fast; 512 at tt and slow | every corner | extraction |
| photodiode_dark_before_step (project), 0 V pixel before a 0.8 V column step | ±3 LSB | +2 at fast; 0 at tt and slow | every corner | extraction |
| photodiode_bright_after_step (project), 0.8 V pixel after the step | ±3 LSB | 0 (1023) | every corner | extraction |
| first_code_clocks, 10 us and 100 us ramps | at most 64 clocks | 56 | every corner | extraction |
| first_code_error, 0.4 V DC input | ±3 LSB | +1 (513) at fast; trim code 31 at every corner | every corner | extraction |
| startup_top_plate_settled (project), VX − VCM when the trim search starts | ±0.1 mV | −0.0017 mV | slow, 100 us | extraction |
| power, converting, logic excluded | at most 2 uW | 0.601 uW over two frames at 0.2 and 0.6 V (VDDA 0.419, VREF 0.182; VCM −0.079, returned to its source and not counted) | tt | extraction |
| model_agreement, model against transistor codes at (k + 0.5)/8 of VREF | ±2 LSB | 1 at tt (model one below at all eight inputs, 63 to 959 against 64 + 128k) and at slow (model 63, 191, 319, 447 against 64, 192, 320, 448) | tt, slow | model and extraction |

### Comparator and trim

| row | limit | worst | where | source |
|---|---|---|---|---|
| offset_calibrated, samples within 1.2 mV after power-up calibration | at least 29 of 30 | 30 of 30 at 0 C and at 70 C | slow, 30 samples at each temperature | extraction |
| offset_calibrated_each (stretch) | ±1.2 mV | −0.685 mV (0 C, sample 14); 60 samples from −0.685 to +0.415 mV | slow, 0 and 70 C | extraction |
| offset_uncalibrated (stretch), before calibration | ±25 mV | +6.97 mV (70 C, sample 11); 60 samples from −6.52 to +6.97 mV | slow, 0 and 70 C | extraction |
| offset_calibrated_fast (project), each sample after calibration | ±1.2 mV | +0.635 mV (sample 2); 10 samples from −0.485 to +0.635 mV | fast, 10 samples | extraction |
| offset_decision_spread (project), decision spread over the .noise estimate, the noise injected as a first-stage current | 0.8 to 1.2 | 1.076 at 0 C, 1.062 at 70 C | slow, 0 and 70 C | extraction |
| offset_shift_response (project), reported shift for a 0.5 mV shift | 0.4 to 0.6 mV | 0.50 mV | slow, 0 and 70 C | extraction |
| comparator_resolve, 0.4 mV beyond the trip, either sign | at most 200 ns | 76.1 ns at fast (65.6 slow) | every corner | extraction |
| resolve_time, comparator alone (signoff/comparator.toml) | at most 200 ns | 76.1 ns at fast | every corner | extraction |
| trim_range_positive | at least 25 mV | +32.3 mV at slow (+45.4 fast) | every corner | extraction |
| trim_range_negative | at most −25 mV | −32.5 mV at slow (−47.2 fast) | every corner | extraction |
| trim_cal_half_step (project), calibration unit's shift | 0.35 to 0.65 steps | 0.425 at slow (0.501 fast) | every corner | extraction |
| replay_wrong_decisions (project), late decisions on a floating 6.5 pF plate | 0 | 0 | every corner | extraction |
| comparator_noise (stretch), input-referred | at most 350 uV rms | 98.0 uV rms at slow (91.6 tt, 94.8 fast), a .noise estimate | every corner | extraction |

The drawn comparator has no DRC error in the kit's deck, its layout matches its schematic (61 devices, 13 ports), and it covers 1146 um2.

### Power-on reset

| row | limit | worst | where | source |
|---|---|---|---|---|
| por_release, ramps of 10 us, 100 us and 1 ms | 0.8 to 1.0 V | 1.000 V at slow on the 10 us ramp, where the release follows the end of the ramp; 0.865 V at fast on 1 ms | every corner | schematic |
| por_release_each_temperature (project), 0 C and 70 C | 0.8 to 1.0 V | 0.865 to 1.000 V | every corner | schematic |
| por_release_after_power_down (project), the same ramps after a 10 us fall to 0 V and 200 us off, 0 C and 70 C | 0.8 to 1.0 V | 0.865 V (fast, 70 C, 1 ms) to 1.000 V (slow, 0 C, 10 us) | every corner | schematic |
| por_trip_budget (project), 1 ms ramp to 1.3 V | 0.85 to 0.95 V | 0.865 V (fast, 70 C) to 0.922 V (slow, 70 C) | every corner, 0 and 70 C | schematic |

### Model

| row | limit | worst | where | source |
|---|---|---|---|---|
| dnl, seeds with DNL within 0.6 LSB and no missing code | at least 29 of 30 | 30 of 30 at every corner | tt, slow, fast, 30 seeds each | model |
| dnl_each (stretch) | ±0.6 LSB | 0.395 LSB (fast, seed 18, at code 511); 90 seeds from 0.082 to 0.395 | tt, slow, fast | model |
| sndr, −0.5 dBFS sine, 1024 samples | at least 50 dB | 60.59 dB at slow (60.67 fast, 61.02 tt), comparator noise a .noise estimate | every corner | model |
| sndr_stretch (stretch) | at least 56 dB | 60.59 dB at slow | every corner | model |

The model's DNL comes from its transition levels with noise off, each searched by bisection to 0.004 LSB through the controller, with the bit weights read from an .ac analysis of the cdac cell with that seed's unit mismatch. The ideal SNDR of a −0.5 dBFS sine on a 10-bit quantiser is 61.46 dB, and the comparator's .noise estimate of 92 to 98 uV rms and kT/C_T account for the rest.

### Controller

| row | limit | worst | where | source |
|---|---|---|---|---|
| logic_bench, failures of the self-checking testbench around the model | 0 | 0 | no analog corner | Icarus |
| logic_reset, outputs unknown after reset | 0 | 0 | no analog corner | Icarus |
| flow_violations, routing and DRC violations after the stock OpenROAD flow | 0 | 0 (the twelve whole-die density rules are counted apart, see Limitations) | | OpenROAD, KLayout |
| flow_setup_slow, 5% derate | at least 0 ns | 298.47 ns | slow Liberty (1.08 V, 125 C) | OpenROAD |
| flow_hold_slow | at least 0 ns | 0.374 ns | slow Liberty | OpenROAD |
| flow_setup_fast | at least 0 ns | 299.25 ns | fast Liberty (1.32 V, −40 C) | OpenROAD |
| flow_hold_fast | at least 0 ns | 0.129 ns | fast Liberty | OpenROAD |

The routed controller has 337 cells (56 flip-flops) on a die of 151 by 151 um. Its setup slack is set by the 700 ns input budget given to the comparator's decision.

## Plots

Each plot is drawn by a committed script from the folders of the sign-off run named above.

![DNL and INL](linearity.png)

DNL and INL against code of the worst of the 90 model seeds (fast, seed 18), drawn by doc/plot_linearity.py from the linearity bench's transition levels. The widest code is 511, below the MSB transition, at +0.39 LSB, and no code is missing.

![spectrum](spectrum.png)

The spectrum of the −0.5 dBFS sine (47 cycles in 1024 samples at 62.5 kS/s) on the model at each corner, with kT/C_T and the comparator's .noise estimate on, drawn by doc/plot_spectrum.py from the spectrum bench's codes.

![power-up at typical](startup_tt.png)

Power-up at tt on a 10 us ramp on transistors, drawn by doc/plot_startup.py from the startup deck's waveforms. The power-on reset releases at 0.94 V, the top plate sits on VCM through the 32-clock wait, and the six trim decisions follow. Each evaluation pulls VX down by about 2.5 mV of kickback, which recovers in the next precharge and which the search trims together with the offset. The first valid code of 0.4 V (512) arrives 56 clocks after the release.

![comparator offset at slow](offset_slow.png)

The comparator's offset at slow before and after the power-up calibration, 30 mismatch samples at 0 C and at 70 C, drawn by doc/plot_offset.py from the run's values. The 1.2 mV limit is dashed.

![drawn comparator](comparator_layout.png)

The drawn comparator, drawn by doc/plot_layout.py from the GDS that `make layout` writes: the input pair as a cross-coupled quad at the bottom centre, between the DIP-side (left) and DIN-side (right) trim arrays, with the second stage and the output latch above it.

## Model

model/hublume_core_model.sv is a real-number model of the analog core with the core's ports, driven by the same controller (doc/model.md). It samples with the measured time constant and adds kT/C_T noise, forms VX − VCM from bit weights measured at the bench's corner and seed (on the whole core's netlist for the spectrum and agreement benches, on the cdac cell alone for the linearity bench), and decides with the comparator's measured offset, trim step, calibration shift and .noise estimate. Its parameters come from one ngspice run of the core and comparator netlists at the same corner and seed as the bench that uses them. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate from .noise, and every model figure that includes noise says so.

## Verification

The sign-off command `signoff` judges every row of the specification, at the corners, ramps, temperatures and samples that the row names, and fails a check that cannot run. `make check` runs the project's own tests first (`make test`, the measurement code's tests, and `make check-rtl`, the controller's Icarus test and a synthesis check), then `signoff lock`, which compares the project's copies of the locked limits with the originals, and the two sign-off runs. The comparator's configuration (signoff/comparator.toml, kind analog) requires zero DRC errors in the kit's deck, an LVS match against the schematic, and the resolve time on the extracted comparator alone.

Each planted fault is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug. Every one must turn a passing item into a failing one.

| fault | slip | caught by |
|---|---|---|
| cdac_bit_order | D7 and D8 exchanged between their plate drivers in the analog core | sndr, through the model's measured bit weights |
| por_tap | the detector's stacks on the ladder's third tap instead of its second | por_trip_budget |
| trim_sides | the DIP and DIN trim arrays exchanged in the layout script and the schematic | trim_range_positive, on the extraction |
| pair_finger_gate | one finger of the input pair on the other input's gate, in the layout | LVS |
| logic_trim_sense | the trim search's last bit loaded on the wrong comparator sense | logic_bench |
| offset_noise_gain | the offset bench's injected noise current at twice the .noise referral | offset_decision_spread |

In the sign-off run above every fault was caught: cdac_bit_order gave an SNDR of 15.92 dB at every corner, por_tap a trip of 0.446 to 0.635 V, trim_sides a positive range of −47.2 to −32.5 mV, pair_finger_gate an LVS mismatch, logic_trim_sense 20 failures of the logic bench, and offset_noise_gain a decision spread of 2.133 at 0 C and 70 C.

The decks listed in doc/design_review.rst (Convergence ladder) were shown converged: their codes, trim codes, offsets and power did not change when reltol went from 1e-5 to 1e-6 and the step ceiling was cut by four. They are the whole-converter decks (photodiode, startup, power and agreement at every corner that their rows name, rerun after the clock pin's change and again after the reset's collapse clear, where the clean-clone run of 72375d0 and single runs of 2026-12-22 under reltol 1e-6 with a quarter of the step ceiling gave the same codes, trim codes and clock counts, releases within 0.03 mV and power of 0.6011 and 0.6008 uW), the replay, offset, trim, resolve and noise decks, and the model's parameter run. The trim deck's ladder predates its reading of the applied differential, which is taken from each trial's operating point and does not depend on the time step. Longer sweeps run outside CI as make targets, and their last results are:

| sweep | command | result |
|---|---|---|
| linearity over 300 seeds at fast | `make model-sweep MODEL_CORNERS=fast` (2026-12-21 00:00, with the weights then read from the whole core) | 300 of 300 seeds within 0.6 LSB with no missing code; largest DNL 0.410 LSB (seed 18), smallest 0.027 LSB |
| crossed corners: sf and fs at 1.0 V 0 C and 1.3 V 70 C, ss at 1.0 V 70 C and 1.3 V 0 C, ff at 1.0 V 0 C, ss and ff against fast and slow passives | `make -k crossed` (2026-12-20, on the drawn comparator) | trim range at least +32.2/−32.5 mV, resolve at most 84.9 ns, no wrong decision in the replay deck, first code of 0.4 V 512 or 513 with trim code 31. The power-on reset fails: 1.212 V at ss, 1.3 V, 0 C and 1.058 V at sf, 1.3 V, 0 C on the 10 us ramp, against at most 1.0 V (`make crossed-por` alone after the reset's collapse clear, 2026-12-21 23:45) |
| convergence ladders | `make converge`, `make ladder`, and single runs (doc/design_review.rst) | the decks named above gave the same codes, trim codes, offsets and power with reltol 1e-6 and a quarter of the step ceiling |
| controller cells below 1.08 V | `make logic-cells` (2026-12-21) | sg13g2_dfrbpq_1 clock to Q into sg13g2_nand2b_1: 0.585 ns at ss, 1.0 V, 0 C against 0.457 ns at ss, 1.08 V, 125 C, the slow Liberty's own condition |


## Limitations

| item | state |
|---|---|
| power-on reset | releases late on fast ramps with slow transistors and a supply above 1.0 V, at 0 C and at 70 C, outside the locked corners (1.212 V at ss, 1.3 V, 0 C on 10 us, make crossed-por of 2026-12-21 23:45); three changes tried, the detector needs a new topology (doc/failures.md) |
| whole-die density rules of the controller | the routed block (151 um square) breaks the twelve density rules of the kit's deck, which apply to a filled die with 800 um windows; judged where the macro is placed |
| controller timing at 1.0 V | the flow times the kit's Liberty corners (slow 1.08 V, 125 C), the lowest supply of its Liberty files. The worst hold path's cells on transistors are 1.28 times slower at ss, 1.0 V, 0 C than at the Liberty's condition (make logic-cells), against a setup slack of 298 ns in a 1000 ns clock and a hold slack of 0.37 ns that stays positive if the clock tree slows alike |
| split supplies | VDDA and VDDD must ramp together. With VDDD late, the reset synchroniser never sees a reset and the trim search starts from any state (±32 mV); with VDDD below VDDA, PMOS gates driven from VDDD leak |
| comparator noise | ngspice has no periodic noise analysis, so every noise figure is a .noise estimate of the extracted comparator's first stage at mid-evaluation |
| the model's comparator parameters | its offset, trim step and calibration shift come from short bisections, 0.5 mV for the offset, and its total weight moves by up to 0.24 LSB of gain at full scale with the solver's tolerance (doc/design_review.rst, P13) |
| converter offset at fast | 0.83 to 1.07 mV (1.1 to 1.4 LSB) at ff, 1.3 V, 70 C with the nominal comparator, against the aim of 1 LSB: the trim's rounding and the input pair's gate current draining the floating top plate after each decision (doc/design_review.rst, R25); the specification's rows hold |
| power-on reset delay | at slow, 0 C the release comes 5.5 us after the supply passes the trip on a 10 us ramp, after the ramp has ended |

