# Hublume

Hublume is a 10-bit, 62.5 kS/s single-ended successive-approximation ADC for IHP SG13G2, built on sg13_lv devices for a 1.0 to 1.3 V supply and 0 to 70 C. It is the column converter of a photodiode-based subretinal implant: it digitises each pixel's integration voltage so that the stimulus controller can set that pixel's biphasic current. At every power-up it trims its own comparator offset with the same SystemVerilog controller and register that run conversion, and it keeps its accuracy down to 1.0 V.

The datasheet, doc/datasheet.md, holds the ports, timing, transfer and every row of the specification with its worst figure and the run that made it.

```
VIN ─┬─ sample_switch x11 ─┬─ bottom plates ── cdac (1024 x 6.3 fF) ── VX ─┬─ comparator INP
     │                     └─ cdac_driver x11 (VREF or VSS)               │      │ INN ── VCM (+1 pF)
VCM ─┴──────────────────────────────── top_switch ────────────────────────┘      │ TRIM[5:0] CAL
por ── RST_N ─┐                                                                  │ OUT
CLK ──────────┴── controller (d_cosim) ── SAMPLE TOPSW EN D[9:0] CLKC TRIM CAL ──┘ DOUT[9:0] DVALID CAL_DONE SAMPLE_OUT
```

## How it works

The input is sampled on the bottom plates of a binary cap_cmim DAC (1024 units of 2 x 2 um, each its own instance) while the top plate VX is held on VCM. A frame is 16 clocks: cycles 0 to 3 track, the top switch opens at the rising edge of cycle 4 and the sampling switches at its falling edge, cycles 5 to 14 take one decision each (the comparator evaluates in the low half of the clock), and DOUT with DVALID is updated at the rising edge of cycle 15. The comparator is an NMOS-input double-tail latch with a NOR set-reset output latch; six binary MOS capacitors on each first-stage output (DIN's driven by the complement) move its trip point over more than +-25 mV.

At power-up the MOS-only power-on reset holds RST_N low from 0 V and releases it between 0.8 and 1.0 V, also when the supply comes back 200 us after falling to 0 V in 10 us: a clear driven from a small held charge returns the reset's nodes to their discharged levels when the supply falls (por_release_after_power_down, 0.865 to 1.000 V at every corner, 0 C and 70 C, in the run of Results). After it releases, the controller waits 32 clocks with the plates in the calibration state (sampling switches open, every plate on VSS, top switch closed), opens the top switch and finds the trim code by successive approximation in bits 9 to 4 of the same register that converts. One extra unit capacitor on DIP, present only while CAL is high, moves the search by half a step so that it rounds. The first valid code follows 56 clocks after the release.

The comparator and its trim bank are drawn (layout/comparator.tcl, Magic with the kit's device generators): the input pair is a cross-coupled quad with dummies tied to VSS, the two trim arrays are mirror images on either side of it, and INP, the floating top plate, leaves the quad downwards on Metal4, away from the clock and the trim lines. The cell is 43.7 x 26.2 um. Every bench that holds the comparator simulates its capacitance-only extraction, in which Magic's `ext2spice merge aggressive` merges equal parallel devices and layout/netlist.py restores the schematic's port order and the kit's post-layout device mode; the other blocks are simulated from their schematics with estimated wire loads.

![drawn comparator](doc/comparator_layout.png)

The plot is drawn by doc/plot_layout.py from build/layout/comparator.gds (make layout): the input quad at the bottom centre, with INP and INN leaving it downwards, between the DIP-side (left) and DIN-side (right) trim arrays, the second stage and output latch above it.

The real-number model (model/hublume_core_model.sv, doc/model.md) stands for the analog core in the records that are too long for transistors: the linearity over 30 seeds at each corner and a 1024-sample spectrum. The same controller drives it. Its bit weights, sampling time constant, comparator offset, trim step and .noise estimate are measured on the core's and comparator's netlists by a short ngspice run at the bench's own corner and seed. The linearity bench, which needs the weights alone, reads them from an .ac analysis of the cdac cell with that seed's unit mismatch; the spectrum and agreement benches read them from a transient of the whole core, which also sees the drivers' bit order. The agreement bench converts eight DC inputs on the whole converter and on the model side by side.

The controller (rtl/hublume_ctrl.sv, doc/controller.md) goes through the stock OpenROAD flow on ihp-sg13g2 (flow/), and a self-checking testbench around the model checks its codes, trim search and frame timing.

## Results

All figures come from one run of `.ci/run` on a clean clone of commit e5f9bdd with an empty HOME, started 2026-12-22 02:08 UTC on this machine's 8 cores. `signoff run signoff/comparator.toml` and `signoff run signoff/hublume.toml` both ended SIGNOFF PASS, and the whole run took 31 minutes. doc/datasheet.md lists every row with its limit, worst figure, corner and source, and the plots drawn from the same run.

| group | rows | worst in the run |
|---|---|---|
| pixel readout, whole converter | photodiode rows at tt and every corner | 1 nA reads 257 and 2 nA 513 at fast (256 and 512 at tt and slow), within ±3 LSB |
| start-up, whole converter | first_code_clocks, first_code_error | 56 clocks, first code of 0.4 V within +1 LSB, trim code 31 at every corner |
| comparator, extracted | offset_calibrated, comparator_resolve, trim ranges | 30 of 30 samples within 1.2 mV at slow 0 C and 70 C (−0.685 to +0.415 mV), and 10 of 10 at fast (−0.485 to +0.635 mV); 76.1 ns; +32.3/−32.5 mV at slow |
| power-on reset | por_release and its project rows | 0.865 to 1.000 V at every corner and ramp, from rest and after a power-down |
| power | power | 0.601 uW at tt |
| model | dnl, sndr, model_agreement | 30 of 30 seeds at every corner, worst DNL 0.395 LSB; SNDR 60.59 dB at slow; agreement within 1 LSB at tt and slow |
| controller | logic_bench, logic_reset, flow rows | no failure, no unknown output, no violation; setup slack 298.5 ns, hold slack 0.129 ns at the fast Liberty corner |

The planted faults were each caught in the same run: cdac_bit_order (D7 and D8 exchanged between their drivers) by sndr through the model's measured weights, por_tap by por_trip_budget, trim_sides by trim_range_positive on the extraction, pair_finger_gate by LVS, logic_trim_sense by logic_bench, and offset_noise_gain (the offset bench's injected noise doubled) by offset_decision_spread.

### Simulator settings

Every deck runs under the sign-off options in signoff/hublume.toml, reltol 1e-5 and gmin 1e-15 with trapezoidal integration (doc/design_review.rst, R19 and the convergence ladder), and ngspice cuts trtol from 7 to 1 in any deck that holds an XSPICE device. The whole-converter decks (startup, photodiode, power, agreement), the replay deck and the model's weights decks take these alone. The decks below add their own options after them:

| deck | own options | reason |
|---|---|---|
| offset.sp | method=trap reltol=1e-5 gmin=1e-12 | its top plate is one MIM capacitor, not the CDAC's 1024, so the simulator's default gmin drifts it by less than 0.1 uV/us |
| por.sp | method=gear chgtol=1e-16 | the reset's runs were laddered under gear (doc/design_review.rst, convergence ladder); its nodes hold a few fC, and under the default chgtol of 10 fC a run stopped at a decision with a time step too small (doc/failures.md) |
| trim.sp, resolve.sp, model_trim.sp, noise.sp | method=gear trtol=1 abstol=1e-14 | trapezoidal steps ring on the latches, and looser settings stopped with a time step too small where the output latch flips; noise.sp's transient finds the integration window that weights its .noise run |

### Open items

signoff/pending lists what is not met, and the parts not built yet: the second power-on reset with its brown-out case, the rest of the core drawn, the STBY, RECAL and CDS modes, the column bank and the CDAC's start-up calibration. The present power-on reset releases late on fast ramps with slow transistors and a supply above 1.0 V, at 0 C and at 70 C, outside the locked corners (1.212 V at ss, 1.3 V, 0 C on 10 us, make crossed-por of 2026-12-21 23:45), its delay from trip to release at slow, 0 C is several microseconds, and its static current has no row; a second reset is to replace it. At fast the converter reads 1.1 to 1.4 LSB high with the nominal comparator, against the aim of 1 LSB, because the input pair's gate current drains the floating top plate after each decision. The routed controller breaks the kit's whole-die density rules, which apply once it sits in a filled die, and it is timed by the kit's Liberty at 1.08 V, the lowest supply it has. The model's parameter run in the spectrum and agreement benches takes longer than the 15 s aimed at. The last clean-clone run took 236 core-minutes of simulation, against the 200 that the sign-off run is held to (Run time).

### Run time

The sign-off run is held to 200 core-minutes, so that it fits a two-core machine within the 120 minutes that CI allows. The budget below gives each bench its share before it is built, and a new bench gets its line first. The figures of the same clean-clone run, summed over each bench's runs, are made by doc/cpu_table.py from the file times in each run's folder. Each run is one ngspice thread, so under the run's load of one run a core the span stands for its CPU time; the flow runs on two threads and its figure is its wall time.

| bench | runs | budget, core-minutes |
|---|---|---|
| agreement | 2 | 32 |
| photodiode | 3 | 27 |
| startup | 6 | 24 |
| power | 1 | 6 |
| offset, with the ten samples at fast | 72 | 43 |
| trim | 63 | 20 |
| linearity | 90 | 7 |
| por | 51 | 8 |
| resolve, replay, spectrum, noise | 12 | 7 |
| flow, logic | 2 | 3 |
| the comparator's configuration | 3 and DRC, LVS | 5 |
| planted faults | 15 | 18 |
| all | | 200 |

| runs of | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| hublume: agreement | 2 | 32.2 | 16.6 |
| hublume: flow | 1 | 3.3 | 3.3 |
| hublume: linearity | 90 | 10.0 | 0.2 |
| hublume: logic | 1 | 0.0 | 0.0 |
| hublume: noise | 3 | 0.1 | 0.0 |
| hublume: offset | 72 | 51.0 | 1.9 |
| hublume: photodiode | 3 | 25.0 | 8.5 |
| hublume: por | 51 | 13.7 | 0.6 |
| hublume: power | 1 | 5.0 | 5.0 |
| hublume: replay | 3 | 2.2 | 0.8 |
| hublume: resolve | 3 | 4.2 | 1.4 |
| hublume: spectrum | 3 | 2.4 | 0.8 |
| hublume: startup | 6 | 21.3 | 4.1 |
| hublume: trim | 63 | 23.0 | 1.8 |
| hublume: fault cdac_bit_order (spectrum) | 3 | 3.0 | 1.3 |
| hublume: fault logic_trim_sense (logic) | 1 | 0.0 | 0.0 |
| hublume: fault offset_noise_gain (offset) | 2 | 4.6 | 2.9 |
| hublume: fault por_tap (por) | 6 | 4.6 | 1.1 |
| hublume: fault trim_sides (trim) | 3 | 6.8 | 2.6 |
| comparator: resolve | 3 | 4.7 | 1.6 |
| all | | 217 | |

The run took 217 core-minutes of simulation and 31 minutes of wall time on 8 cores, over the 200 core-minutes and 30 minutes that the project holds it to; the flow's second thread, the builds, DRC, LVS and the project's tests add about 3. Over two cores that is at least 110 minutes, inside CI's 120 only if every run takes no longer than here. It stands on signoff/pending (ci-time). Two more clean-clone runs of the same circuits, those of 72375d0 and d2f6fbc, gave the same figure in every row and took 236 and 213 core-minutes, so the machine's load moves the total by about a tenth. Against the clean-clone run of bec146a (190 core-minutes), the por bench's 18 power-down runs and its tighter chgtol took it from 5.5 to between 10.9 and 13.7 core-minutes in these three runs. The clean-clone runs of 3a974bc and d371e67 had taken 318 and 358 core-minutes (61 and 72 minutes). The gains came from these levers, each measured on single runs or against the run of 3a974bc (doc/design_review.rst, R29):

| lever | gain |
|---|---|
| the clock pin feeds the controller's bridge with its pin load and no kit input buffer | transient iterations of the whole converter 0.58 of before in the startup deck at tt, 0.66 in the photodiode deck |
| the power deck over two frames at 0.2 and 0.6 V instead of four | 5.3 core-minutes against 16.0; 0.600 uW either way |
| the por deck stops 100 us after its ramp and runs its trip copy on the 1 ms ramp only | 5.5 core-minutes against 19.7 |
| the linearity bench's weights from an .ac analysis of the cdac alone | 6.8 core-minutes against 35.2 |
| the trim deck's mismatch runs search ±32 mV in 9 halvings | 11 s a run against 23 s |
| the locked rows in the order of their runs' length | the agreement runs start first |

Tried and not taken: putting ngspice's truncation tolerance back to 7 with xtrtol (0.70 of the time points, but whole-converter runs stopped at comparator decisions, doc/failures.md), the kit's inv_2 in place of buf_2 as the controller's output cells (2.6% fewer iterations), and an agreement deck that starts from the supplies already up (the ramp and the reset's release are about 2% of its time points). The start-up decks already stopped 350 ns after their first valid code.

## Layout of the repository

| path | holds |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: sample_switch, top_switch, cdac, cdac_driver, comparator, por |
| spice/ | hand-written levels above: hublume_core.spice (analog core) and hublume.spice (macro with the controller under d_cosim) |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number model of the analog core and the testbench that converts with it |
| layout/ | the comparator's Magic script, its extraction script, and layout/netlist.py, which puts the merged extraction in the schematic's port order |
| flow/ | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| benches/ | ngspice decks, one per figure family; the command benches (offset, trim, agreement, linearity, spectrum, logic); the Python measurements |
| sweeps/ | configurations run outside CI: the crossed corners (crossed.toml) and the controller's cells below 1.08 V (logic_cells.toml) |
| tests/ | Python tests of the measurements, the controller's Icarus testbenches, planted faults, test inputs in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits (copied unchanged), and the pending list |
| doc/ | datasheet, model and controller pages, design review, design failures, and the scripts that draw the plots and the run-time table |

## Use

    make layout        # the drawn comparator and its merged extraction
    make photodiode    # the pixel testbench at typical: codes for 1 nA and 2 nA over 200 us on 1 pF
    make check         # the project's tests, then the sign-off runs of the comparator and the converter
    make converge      # the replay deck under the sign-off options and under reltol 1e-6 with a quarter of the step ceiling
    make ladder        # the same comparison for the offset and trim benches at slow
    make -k crossed    # each block's shortest bench at the crossed corners
    make model-sweep   # the model's linearity over 300 seeds (MODEL_CORNERS, MODEL_SEEDS)
    make logic-cells   # the controller's flip-flop and gate on transistors at ss, 1.0 V and 1.08 V

`.ci/run` installs what it needs, checks the machine's tools, prints signoff/pending and runs `make check`. Only SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on the list in signoff/pending.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE and ivlng | every testbench; the controller runs in Icarus under d_cosim |
| Icarus Verilog 13 | the controller's d_cosim build, the model's runs, the logic bench and the controller's test (the .vvp for d_cosim must match ngspice's libvvp) |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Magic | draws the comparator from layout/comparator.tcl and extracts it; signoff's own extraction |
| KLayout | the kit's DRC deck under signoff and in the OpenROAD flow; doc/plot_layout.py draws the layout plot |
| Netgen | LVS under signoff |
| Yosys with read_slang | synthesis check of the controller, and synthesis in the OpenROAD flow |
| OpenROAD and the stock OpenROAD flow | the controller's place and route on ihp-sg13g2 (FLOW_HOME, default /opt/orfs/flow) |
| Python 3 with NumPy | measurements of the benches |
| matplotlib | the plot scripts under doc/ only; CI does not run them |
| IHP SG13G2 PDK | under PDK_ROOT (default /opt/pdk) |
