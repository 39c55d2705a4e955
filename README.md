# Hublume

Hublume is a 10-bit, 62.5 kS/s single-ended successive-approximation ADC for IHP SG13G2, built on sg13_lv devices for a 1.0 to 1.3 V supply and 0 to 70 C. It is the column converter of a photodiode-based subretinal implant: it digitises each pixel's integration voltage so that the stimulus controller can set that pixel's biphasic current. At every power-up it trims its own comparator offset with the same SystemVerilog controller and register that run conversion, and it keeps its accuracy down to 1.0 V.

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

## Results

All figures below are from one run of `.ci/run` on a clean clone with an empty HOME, started 2026-12-20 19:48 UTC on this machine's 8 cores (`signoff run signoff/hublume.toml`, verdict SIGNOFF OPEN; `signoff run signoff/comparator.toml`, SIGNOFF PASS). Every bench that holds the comparator simulated its merged extraction; the other blocks were simulated from their schematics with estimated wire loads, and nothing comes from a model yet. "Worst" is the value furthest from the limit over the corners the row names (tt: 1.2 V 27 C; slow: ss 1.0 V 0 C; fast: ff 1.3 V 70 C) and over its ramps, temperatures and samples. Every deck runs under the sign-off options, reltol 1e-5 and gmin 1e-15 with trapezoidal integration (doc/design_review.rst, R19 and the convergence ladder), except where a deck sets its own: the por, trim and resolve decks keep gear integration (trim and resolve with trtol=1), and the offset deck sets gmin back to 1e-12, because it holds one MIM capacitor and not the CDAC's 1024.

| row | limit | worst | corners | state |
|---|---|---|---|---|
| photodiode_1na_typical, code error for 1 nA | +-3 LSB | 0 LSB (256) | tt | met |
| photodiode_2na_typical, code error for 2 nA | +-3 LSB | 0 LSB (512) | tt | met |
| photodiode_1na | +-3 LSB | +1 LSB (257) at fast; 256 at tt and slow | all | met |
| photodiode_2na | +-3 LSB | +1 LSB (513) at fast; 512 at tt and slow | all | met |
| photodiode_dark_before_step (project) | +-3 LSB | +2 LSB at fast | all | met |
| photodiode_bright_after_step (project) | +-3 LSB | 0 LSB (1023) | all | met |
| por_release, 10 us to 1 ms ramps | 0.8 to 1.0 V | 0.865 V (fast, 1 ms); 1.000 V at slow on 10 and 100 us ramps, where the release follows the supply's end | all | met |
| por_release_each_temperature (project), 0 and 70 C | 0.8 to 1.0 V | 0.865 V (fast 70 C, 1 ms) to 1.000 V (slow 0 C, 10 and 100 us) | all | met |
| por_trip_budget (project), 0 and 70 C | 0.85 to 0.95 V | 0.865 V (fast 70 C) to 0.922 V (slow 70 C) | all | met |
| first_code_clocks, 10 and 100 us ramps | at most 64 | 56 | all | met |
| first_code_error, 0.4 V input | +-3 LSB | +1 LSB (513) at fast, trim code 31 at every corner | all | met |
| startup_top_plate_settled (project) | +-0.1 mV | -0.0013 mV at slow | all | met |
| offset_calibrated, 29 of 30 within 1.2 mV | share at least 0.966 | 1.0 at 0 C and at 70 C | slow, 0 and 70 C | met |
| offset_calibrated_each (stretch) | +-1.2 mV | -0.685 mV (0 C, sample 14); 60 samples from -0.685 to +0.415 mV | slow, 0 and 70 C | printed |
| offset_uncalibrated (stretch) | +-25 mV | +6.91 mV (0 C, sample 11); 60 samples from -6.59 to +6.91 mV | slow, 0 and 70 C | printed |
| offset_decision_spread (project) | 0.8 to 1.2 | 1.00 at 0 C and 70 C | slow | met |
| offset_shift_response (project), 0.5 mV shift | 0.4 to 0.6 mV | 0.50 mV at 0 C and 70 C | slow | met |
| comparator_resolve, 0.4 mV | at most 200 ns | 76.1 ns at fast (67.1 tt, 65.6 slow) | all | met |
| resolve_time, comparator alone (signoff/comparator.toml) | at most 200 ns | 76.1 ns at fast | all | met |
| trim_range_positive | at least 25 mV | 32.3 mV at slow (39.2 tt, 50.3 fast) | all | met |
| trim_range_negative | at most -25 mV | -32.5 mV at slow (-39.2 tt, -44.0 fast) | all | met |
| trim_cal_half_step (project) | 0.35 to 0.65 steps | 0.425 at slow (0.452 tt, 0.501 fast) | all | met |
| replay_wrong_decisions (project) | 0 | 0 | all | met |
| comparator_noise (stretch), .noise estimate | at most 350 uV rms | 97.4 uV at slow (91.2 tt, 94.3 fast) | all | printed |
| power, converting, logic excluded | at most 2 uW | 0.600 uW (VDDA 0.419, VREF 0.180, VCM -0.046) | tt | met |
| dnl, dnl_each, sndr, sndr_stretch, model_agreement | see limits | no model yet | | pending |
| logic_bench, logic_reset, flow rows | see limits | not built yet | | pending |

The drawn comparator passes the kit's DRC with no errors and matches its schematic in LVS (61 devices, 13 ports); it covers 1146 um2. The planted faults were each caught in the same run: trim_sides (the trim arrays exchanged in the schematic and the layout script) by trim_range_positive, por_tap (the detector on the ladder's third tap) by por_trip_budget, and pair_finger_gate (one input-pair finger on the other gate) by LVS.

![comparator offset at slow](doc/offset_slow.png)

The histograms are drawn by doc/plot_offset.py from spec/values.csv of the run above: 30 mismatch samples at each temperature, before and after the power-up calibration, with the 1.2 mV limit dashed. The calibration noise in each sample is its own .noise estimate (92.8 to 120.7 uV rms over the samples).

![power-up at typical](doc/startup_tt.png)

The plot is drawn by doc/plot_startup.py from the startup deck's waveforms of the same run (tt, 10 us ramp). The power-on reset releases at 0.94 V, the top plate sits on VCM through the 32-clock wait, and the six trim decisions follow; each evaluation pulls VX down by about 2.5 mV of kickback, which recovers in the next precharge and which the search trims together with the offset. The first valid code of 0.4 V (512) arrives 56 clocks after the release.

### Crossed corners

Each block's shortest bench was also run once outside CI at the crossings that the locked corners leave out (`make -k crossed`, sweeps/crossed.toml, 2026-12-20): sf and fs at 1.0 V 0 C and at 1.3 V 70 C, ss at 1.0 V 70 C and at 1.3 V 0 C, ff at 1.0 V 0 C, and ss and ff against fast and slow passives. The comparator and the converter met every row there: trim range at least +32.2/-32.5 mV, resolve at most 84.9 ns, no wrong decision in the replay deck, and the first code of 0.4 V within +1 LSB with trim code 31. The power-on reset does not: on a 10 us ramp to 1.3 V it releases at 1.068 V at sf, 0 C and at 1.225 V at ss, 0 C, because its detector slews too slowly near its trip at slow-PMOS cold corners. That case stands on the pending list (doc/design_review.rst, P11).

### Run time

Core-minutes of the same run, summed over each bench's runs, made by doc/cpu_table.py from the file times in each run's folder (each run is one ngspice thread, so under the run's load of one run a core the span stands for its CPU time):

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| photodiode | 3 | 56.6 | 19.5 |
| startup | 6 | 59.8 | 12.1 |
| power | 1 | 19.2 | 19.2 |
| offset | 62 | 64.4 | 3.4 |
| trim | 63 | 44.4 | 2.3 |
| por | 33 | 25.8 | 1.2 |
| resolve | 3 | 5.3 | 1.8 |
| replay | 3 | 4.4 | 1.6 |
| noise | 3 | 0.2 | 0.1 |
| all | | 280 | |

The whole CI run took 52 minutes of wall time, 47 of them in the converter's sign-off run, against the 30 that the project aims at. signoff started the power run 28 minutes into the converter's run, after the other benches had started, so its 19 minutes ended the run. A second clean-clone run, of the commit that added this table, gave the same figures in every row and took 44 minutes (242 core-minutes, started 2026-12-20 20:46 on an otherwise idle machine). The excess stands on the pending list with the levers tried (doc/design_review.rst, R13 and P5).

## Ports

| pin | direction | value |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.0 to 1.3 V; the logic and its output cells are on VDDD |
| VIN | in | 0 to 0.8 V from the pixel source follower (20 kohm) |
| VREF, VCM | in | 0.8 V and 0.65 V, 100 ohm source each |
| CLK | in | 1 MHz, 50% duty, 16 clocks a conversion |
| DOUT[9:0] | out | code, floor(VIN / 781.25 uV), updated at the rising edge of frame cycle 15 |
| DVALID | out | high for the one clock after DOUT is updated |
| CAL_DONE | out | high once the trim code is held |
| SAMPLE_OUT | out | high from frame cycle 0 until the rising edge of cycle 5; the column changes pixels only while it is low |

## Layout of the repository

| path | holds |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols: sample_switch, top_switch, cdac, cdac_driver, comparator, por |
| spice/ | hand-written levels above: hublume_core.spice (analog core) and hublume.spice (macro with the controller under d_cosim) |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| layout/ | the comparator's Magic script, its extraction script, and layout/netlist.py, which merges equal parallel units of the extraction onto the schematic's devices |
| benches/ | ngspice decks, one per figure family; the offset and trim command benches; the Python measurements |
| sweeps/ | sweeps/crossed.toml, the crossed corners run outside CI |
| tests/ | Python tests of the measurements, the controller's Icarus test, planted faults, test inputs in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits (copied unchanged), and the pending list |
| doc/ | design review table, design failures, and the scripts that draw the plots and the run-time table |

## Use

    make layout        # the drawn comparator and its merged extraction
    make photodiode    # the pixel testbench at typical: codes for 1 nA and 2 nA over 200 us on 1 pF
    make check         # the project's tests, then the sign-off runs of the comparator and the converter
    make converge      # the replay deck under the sign-off options and under reltol 1e-6 with a quarter of the step ceiling
    make ladder        # the same comparison for the offset and trim benches at slow
    make -k crossed    # each block's shortest bench at the crossed corners

Only SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on the list in signoff/pending.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE and ivlng | every testbench; the controller runs in Icarus under d_cosim |
| Icarus Verilog 13 | the controller's d_cosim build and its test (the .vvp must match ngspice's libvvp) |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Magic | draws the comparator from layout/comparator.tcl and extracts it; signoff's own extraction |
| KLayout | the kit's DRC deck under signoff; doc/plot_layout.py draws the layout plot |
| Netgen | LVS under signoff |
| Yosys with read_slang | synthesis check of the controller |
| Python 3 with NumPy | measurements of the benches |
| matplotlib | doc/plot_startup.py and doc/plot_offset.py only; CI does not run them |
| IHP SG13G2 PDK | under PDK_ROOT (default /opt/pdk) |
