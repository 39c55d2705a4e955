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

At power-up the MOS-only power-on reset holds RST_N low from 0 V. After it releases, the controller waits 32 clocks with the plates in the calibration state (sampling switches open, every plate on VSS, top switch closed), opens the top switch and finds the trim code by successive approximation in bits 9 to 4 of the same register that converts. One extra unit capacitor on DIP, present only while CAL is high, moves the search by half a step so that it rounds. The first valid code follows 56 clocks after the release.

The comparator and its trim bank are drawn (layout/comparator.tcl, Magic with the kit's device generators): the input pair is a cross-coupled quad with dummies tied to VSS, the two trim arrays are mirror images on either side of it, and INP, the floating top plate, leaves the quad downwards on Metal4, away from the clock and the trim lines. The cell is 43.7 x 26.2 um. Every bench that holds the comparator simulates its extraction, merged back onto the schematic's devices (layout/netlist.py); the other blocks are simulated from their schematics with estimated wire loads.

![drawn comparator](doc/comparator_layout.png)

The plot is drawn by doc/plot_layout.py from build/layout/comparator.gds (make layout): the input quad at the bottom centre, with INP and INN leaving it downwards, between the DIP-side (left) and DIN-side (right) trim arrays, the second stage and output latch above it.

The real-number model (model/hublume_core_model.sv, doc/model.md) stands for the analog core in the records that are too long for transistors: the linearity over 30 seeds at each corner and a 1024-sample spectrum. The same controller drives it. Its bit weights, sampling time constant, comparator offset, trim step and .noise estimate are measured on the core's and comparator's netlists by a short ngspice run at the bench's own corner and seed, and the agreement bench converts eight DC inputs on the whole converter and on the model side by side.

The controller (rtl/hublume_ctrl.sv, doc/controller.md) goes through the stock OpenROAD flow on ihp-sg13g2 (flow/), and a self-checking testbench around the model checks its codes, trim search and frame timing.

## Results

All figures come from one run of `.ci/run` on a clean clone of commit 3a974bc with an empty HOME, started 2026-12-21 01:24 UTC on this machine's 8 cores. `signoff run signoff/comparator.toml` and `signoff run signoff/hublume.toml` both ended SIGNOFF PASS. doc/datasheet.md lists every row with its limit, worst figure, corner and source, and the plots drawn from the same run.

| group | rows | worst in the run |
|---|---|---|
| pixel readout, whole converter | photodiode rows at tt and every corner | 1 nA reads 257 and 2 nA 513 at fast (256 and 512 at tt and slow), within ±3 LSB |
| start-up, whole converter | first_code_clocks, first_code_error | 56 clocks, first code of 0.4 V within +1 LSB, trim code 31 at every corner |
| comparator, extracted | offset_calibrated, comparator_resolve, trim ranges | 30 of 30 samples within 1.2 mV at slow 0 C and 70 C (−0.685 to +0.415 mV); 76.1 ns; +32.3/−32.5 mV at slow |
| power-on reset | por_release and its project rows | 0.865 to 1.000 V at every corner and ramp |
| power | power | 0.600 uW at tt |
| model | dnl, sndr, model_agreement | 30 of 30 seeds at every corner, worst DNL 0.410 LSB; SNDR 60.65 dB at slow; agreement within 1 LSB at slow, 0 at tt |
| controller | logic_bench, logic_reset, flow rows | no failure, no unknown output, no violation; setup slack 298.5 ns, hold slack 0.129 ns at the fast Liberty corner |

Every bench that holds the comparator simulates its extraction, merged back onto the schematic's devices (layout/netlist.py); the other blocks are simulated from their schematics with estimated wire loads. Every deck runs under the sign-off options, reltol 1e-5 and gmin 1e-15 with trapezoidal integration (doc/design_review.rst, R19 and the convergence ladder), except where a deck sets its own: the por, trim and resolve decks keep gear integration (trim and resolve with trtol=1), and the offset deck sets gmin back to 1e-12, because it holds one MIM capacitor and not the CDAC's 1024.

The planted faults were each caught in the same run: cdac_bit_order (D7 and D8 exchanged between their drivers) by sndr through the model's measured weights, por_tap by por_trip_budget, trim_sides by trim_range_positive on the extraction, pair_finger_gate by LVS, and logic_trim_sense by logic_bench.

### Open items

signoff/pending lists what is not met. Outside the locked corners, the power-on reset releases late on fast ramps to 1.3 V at slow-PMOS cold corners (1.225 V at ss, 1.3 V, 0 C); three changes were tried and recorded in doc/failures.md. The routed controller breaks the kit's whole-die density rules, which apply once it sits in a filled die. The model's parameter run takes longer than the 15 s aimed at, and the sign-off run takes longer than 30 minutes.

### Run time

Core-minutes of the same run, summed over each bench's runs, made by doc/cpu_table.py from the file times in each run's folder (each run is one ngspice thread, so under the run's load of one run a core the span stands for its CPU time; the flow runs on two threads and its figure is its wall time):

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| agreement | 2 | 53.2 | 27.3 |
| photodiode | 3 | 48.6 | 16.8 |
| startup | 6 | 48.9 | 9.6 |
| power | 1 | 16.0 | 16.0 |
| offset | 62 | 52.0 | 2.0 |
| trim | 63 | 31.5 | 1.8 |
| linearity | 90 | 35.2 | 0.6 |
| por | 33 | 19.7 | 0.7 |
| resolve | 3 | 4.2 | 1.5 |
| replay | 3 | 2.2 | 0.7 |
| spectrum | 3 | 2.2 | 0.8 |
| flow | 1 | 3.5 | 3.5 |
| noise | 3 | 0.2 | 0.1 |
| logic | 1 | 0.0 | 0.0 |
| all | | 318 | |

The whole CI run took 61 minutes of wall time, 56 of them in the converter's sign-off simulations and 3 in its planted faults, against the 30 that the project aims at. The benches started in the order of the locked rows, so the two agreement runs, whose row comes late, started 29 minutes into the converter's run, and their 27 minutes ended its simulations. One tightened agreement run at the lowest priority shared the machine until 02:01. A second clean-clone run, of 56b2e06, the commit that added the datasheet, gave the same figures in every row and both verdicts SIGNOFF PASS, and took 68 minutes (350 core-minutes by the same count) on an otherwise idle machine from 02:27. The excess stands on the pending list with the levers tried (doc/design_review.rst, R13 and P5).

## Layout of the repository

| path | holds |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: sample_switch, top_switch, cdac, cdac_driver, comparator, por |
| spice/ | hand-written levels above: hublume_core.spice (analog core) and hublume.spice (macro with the controller under d_cosim) |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number model of the analog core and the testbench that converts with it |
| layout/ | the comparator's Magic script, its extraction script, and layout/netlist.py, which merges equal parallel units of the extraction onto the schematic's devices |
| flow/ | the controller's configuration, constraints and run script for the stock OpenROAD flow |
| benches/ | ngspice decks, one per figure family; the command benches (offset, trim, agreement, linearity, spectrum, logic); the Python measurements |
| sweeps/ | sweeps/crossed.toml, the crossed corners run outside CI |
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
