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

## Results

All figures below are from one run of `.ci/run` on a clean clone with an empty HOME, started 2026-12-20 06:30 UTC on this machine's 8 cores (`signoff run signoff/hublume.toml`, verdict SIGNOFF OPEN). Every figure is from the schematic: the leaf cells netlisted from xschem with estimated wire loads, nothing extracted, and no model yet. "Worst" is the value furthest from the limit over the corners the row names (tt: 1.2 V 27 C; slow: ss 1.0 V 0 C; fast: ff 1.3 V 70 C) and over its ramps, temperatures and samples.

| row | limit | worst | corners | state |
|---|---|---|---|---|
| photodiode_1na_typical, code error for 1 nA | +-3 LSB | 0 LSB (256) | tt | met |
| photodiode_2na_typical, code error for 2 nA | +-3 LSB | 0 LSB (512) | tt | met |
| photodiode_1na | +-3 LSB | +7 LSB (263) at fast; 256 at tt and slow | all | not met, pending |
| photodiode_2na | +-3 LSB | +2 LSB (514) at fast | all | met |
| photodiode_dark_before_step (project) | +-3 LSB | +1 LSB | all | met |
| photodiode_bright_after_step (project) | +-3 LSB | 0 LSB (1023) | all | met |
| por_release, 10 us to 1 ms ramps | 0.8 to 1.0 V | 0.865 V (fast, 1 ms); up to 1.000 V (slow, 10 and 100 us: released once the supply has settled) | all | met |
| por_release_each_temperature (project), 0 and 70 C | 0.8 to 1.0 V | 0.865 V (fast 70 C, 1 ms); up to 1.000 V (slow 0 C, 10 us) | all | met |
| por_trip_budget (project), 0 and 70 C | 0.85 to 0.95 V | 0.865 V (fast 70 C) to 0.922 V (slow 70 C) | all | met |
| first_code_clocks, 10 and 100 us ramps | at most 64 | 56 | all | met |
| first_code_error, 0.4 V input | +-3 LSB | +1 LSB at fast | all | met |
| startup_top_plate_settled (project) | +-0.1 mV | -0.0011 mV at tt | all | met |
| offset_calibrated, 29 of 30 within 1.2 mV | share at least 0.966 | no value: 2 of 60 runs stopped (slow 0 C, samples 14 and 19); the other 58 all within 1.2 mV | slow, 0 and 70 C | not measured, pending |
| offset_calibrated_each (stretch) | +-1.2 mV | -0.7 to +0.9 mV over 58 samples | slow, 0 and 70 C | printed |
| offset_uncalibrated (stretch) | +-25 mV | -8.72 mV (70 C, sample 11); 58 samples from -8.72 to +6.59 mV | slow, 0 and 70 C | printed |
| comparator_resolve, 0.4 mV | at most 200 ns | 66.4 ns at fast (56.3 tt, 58.4 slow) | all | met |
| trim_range_positive | at least 25 mV | 26.2 mV at slow (33.2 tt, 52.0 fast) | all | met |
| trim_range_negative | at most -25 mV | -26.8 mV at slow (-33.4 tt, -70.8 fast) | all | met |
| trim_cal_half_step (project) | 0.35 to 0.65 steps | 0.449 at fast (0.532 tt, 0.520 slow) | all | met |
| comparator_noise (stretch), .noise estimate | at most 350 uV rms | 101.7 uV at fast (98.1 tt, 101.7 slow) | all | printed |
| power, converting, logic excluded | at most 2 uW | 0.532 uW (VDDA 0.353, VREF 0.179, VCM -0.024) | tt | met |
| dnl, dnl_each, sndr, sndr_stretch, model_agreement | see limits | no model yet | | pending |
| logic_bench, logic_reset, flow rows | see limits | not built yet | | pending |

The power deck was also run once at slow, outside CI: 0.364 uW (VDDA 0.168 uW, VREF 0.196 uW, VCM -0.027 uW), `signoff sim signoff/hublume.toml power --corner slow` on 2026-12-20.

Core-minutes of the same run, summed over each bench's runs. The whole-converter, por and offset decks print their simulation time (`rusage time` in run.log; the two offset runs that stopped print none); the trim, resolve and noise decks run several analyses in one run, so their figures are the runs' wall times from the file times of run.sp and run.log in their folders:

| bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|
| photodiode | 3 | 40.2 | 14.1 |
| startup | 6 | 51.2 | 13.1 |
| power | 1 | 19.3 | 19.3 |
| offset | 60 | 84.4 | 1.8 |
| trim | 63 | 62.3 | 1.2 |
| por | 33 | 16.3 | 0.6 |
| resolve | 3 | 2.5 | 0.9 |
| noise | 3 | 0.1 | 0.0 |
| all | | 276 | |

The whole run took 51 minutes of wall time, against the 30 that the project aims at; see doc/design_review.rst, P5.

![power-up at typical](doc/startup_tt.png)

The plot is drawn by doc/plot_startup.py from the startup deck's waveforms of the run above (tt, 10 us ramp): the power-on reset releases near 0.94 V, the top plate sits on VCM through the 32-clock wait, the six trim decisions follow (each evaluation pulls VX down by about 3 mV of kickback, which the search trims together with the offset), and the first valid code of 0.4 V arrives 56 clocks after the release.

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
| benches/ | ngspice decks, one per figure family, and the Python measurements of the whole-converter decks |
| tests/ | Python tests of the measurements, the controller's Icarus test, planted faults, test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits (copied unchanged), and the pending list |
| doc/ | design review table, design failures, and the script that draws the README's plot |

## Use

    make photodiode    # the pixel testbench at typical: codes for 1 nA and 2 nA over 200 us on 1 pF
    make check         # the project's tests, then signoff run signoff/hublume.toml

Only SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on the list in signoff/pending.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`) |
| ngspice 45 with XSPICE and ivlng | every testbench; the controller runs in Icarus under d_cosim |
| Icarus Verilog 13 | the controller's d_cosim build and its test (the .vvp must match ngspice's libvvp) |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| Yosys with read_slang | synthesis check of the controller |
| Python 3 with NumPy | waveform measurements of the whole-converter testbenches |
| matplotlib | doc/plot_startup.py only, which draws the plot above; CI does not run it |
| IHP SG13G2 PDK | under PDK_ROOT (default /opt/pdk) |
