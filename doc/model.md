# Real-number model of the analog core

model/hublume_core_model.sv models spice/hublume_core.spice with the same ports, and rtl/hublume_ctrl.sv drives it unchanged. It runs in Icarus (`iverilog -g2012`). Every parameter is a module-level `real` with an ideal default, so a testbench can set it hierarchically at time 0 (`dut.offset_v = 3.3e-3;`) or load it from a parameter file.

## Equations

Sampling. While SAMPLE is high the bottom plates settle toward VIN with the time constant τ of the 20 kΩ source, the sample switch and the plate:

V_S(t) = VIN + (V_S(t0) − VIN)·exp(−(t − t0)/τ)

VIN is taken as constant between two events of the model's inputs, so a testbench moves it in small steps. When TOPSW falls, the charge on the top plate is held and kT/C_T noise is added to it (one Gaussian draw, with noise on).

DAC. With TOPSW open,

VX − VCM = Σ w_k·D_k·VREF − w_T·V_S + n_kTC

where V_S is the plates' voltage when TOPSW opened (0 V in the calibration state, where EN is high and every D is 0), w_k = C_k/(C_T + C_P) is the measured weight of the plate that pin D_k drives, and w_T is the sum of all weights with the dummy. In general the model holds VX − VCM at the change of the bottom plates' charge since the opening: plates at D_k·VREF while EN is high, at V_S while SAMPLE is high, and floating otherwise.

Comparator. On each rising edge of CLKC,

OUT = (VX − VCM − V_os + trim(code, CAL) + n) > 0, trim(code, CAL) = s·(code − 32) − CAL·c

with s the trim step, c the cal unit's shift and n a Gaussian draw of the .noise estimate's sigma. OUT follows after resolve_ns and holds until the next rising edge, as the NOR latch does; the controller registers it at the next rising edge of CLK. The sense is the transistor comparator's: its trip point, the VX − VCM at which OUT changes, is V_os − trim(code, CAL), and the trim deck finds it falling with the code (about +32 mV at code 0 and −32 mV at code 63 at slow) and rising by c with CAL. A positive V_os is therefore cancelled by a code above 32. A model run with V_os = +10 mV, s = 1 mV and c = 0.5 mV calibrated to code 42, and one with −12.3 mV, 1.03 mV and 0.44 mV to code 20.

Power-on reset. RST_N is high while VDDA exceeds por_trip_v.

## Parameters

| name | unit | default | measured by |
|---|---|---|---|
| weight_d0 … weight_d9 | 1 | 2^k/1024 | ac analysis of the cdac alone (linearity), or transient of the core, steps of the top plate (spectrum, agreement) |
| weight_total | 1 | 1 | ac analysis of the cdac alone (linearity), or transient of the core, step of VIN with TOPSW open (spectrum, agreement) |
| tau_ns | ns | 1 | transient of the core, 63% point of the slowest plate |
| top_capacitance_pf | pF | 6.5 | transient of the core, charge into VIN over weight_total |
| temperature_c | °C | 27 | the corner's temperature |
| offset_v | V | 0 | trim search, trip point at code 32 without CAL |
| trim_step_mv | mV | 1.0 | trim search, code 0 against code 32 |
| cal_shift_mv | mV | 0.5 | trim search, code 32 with CAL against without |
| noise_uv_rms | µV rms | 0 | benches/noise.sp, a .noise estimate |
| ktc_on | 0 or 1 | 0 | set to 1 by +noise=1 |
| resolve_ns | ns | 100 | not measured |
| por_trip_v | V | 0.9 | not measured (the por bench measures the detector) |

Plusargs: `+params=FILE` loads a file of `name = number` lines (blank lines and lines starting with # are skipped, anything else stops the run), `+seed=N` seeds every draw, and `+noise=1` switches on the comparator noise and kT/C_T.

## Parameter run

benches/model.py measures the parameters on the kit's netlists through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the bench's corner and seed and writes model_parameters.txt in the run folder. A bench chooses among four parts, each an ngspice run. The CPU times are those of the runs of 2026-12-21 at tt (Results while designing).

| part | deck | what it simulates | CPU |
|---|---|---|---|
| array | benches/model_array.sp | the cdac cell alone, an .ac analysis at 100 kHz with the top plate driven and every bottom plate held | 0.7 to 1.2 s |
| weights | benches/model_weights.sp | spice/hublume_core.spice from rest (uic): a VIN step with TOPSW closed, TOPSW opening, a VIN step with TOPSW open, then D9 to D0 high in turn for 200 ns each | 16 s |
| noise | benches/noise.sp | the extracted comparator's first stage held at mid-evaluation, .noise weighted by its integration window | 2.4 s |
| trim | benches/model_trim.sp | a comparator with its trim bank, three short bisections (7, 6 and 3 decisions) about the untrimmed trip | 14 s |

The trim bisections use a separate comparator instance of the same seed, so V_os is that of a comparator drawn by the run's seed, not the core's own instance. With noise off, V_os and the trim shift every transition alike, so the linearity bench runs the array part alone. The spectrum and agreement benches run the weights part, because a fault between the drivers and the plates (the planted cdac_bit_order fault exchanges D7 and D8) shows only in the whole core.

### Weights of the array

In the array deck each bottom plate's current is its capacitance C_k to the top plate, and the top plate's current gives the top plate's whole capacitance C_A, so w_k = C_k/C_A and w_T is the sum of the eleven plates over C_A. At tt, seed 1, C_A reads 6621.6 fF: 1024 units of about 6.32 fF and the cell's own 150 fF wire estimate.

ngspice draws each instance's mismatch in netlist order, so the cdac alone under a seed would take other draws than the core's array under the same seed (the one-unit plate 0.8% apart at tt, seed 1, where a unit's sigma is 0.5%). benches/model.py therefore reads the instances that precede the array in spice/hublume_core.spice (the sample switches and the drivers) and places them ahead of the array with every node on ground. A seed then gives the array the same units as in the core, and the linearity bench judges the same 90 arrays as before.

The array leaves out what the core adds to the top plate (the top switch's junctions, the comparator's input and the 20 fF wire estimate) and the drivers. The added capacitance scales every weight alike, which the transition levels do not see, and the drivers' on-resistance does not enter once the plates have settled. The linearity bench with `--at core_weights=1` runs the weights part instead, and benches/weights_compare.py sets two such runs side by side, with each weight taken over the sum of the ten and given in LSB of the 1023-LSB range. Runs of 2026-12-21, all 30 seeds at each corner (`signoff sim signoff/hublume.toml linearity --corner tt,slow,fast -j 3`, once with `--at core_weights=1`):

| corner | array over core | MSB, array minus core | other bits | dnl_max_lsb, array minus core | worst dnl_max_lsb, core and array |
|---|---|---|---|---|---|
| tt | 1.00522 to 1.00524 | −0.0088 to −0.0056 LSB | within 0.0018 LSB | −0.020 to +0.016 LSB | 0.410, 0.391 (seed 18) |
| slow | 1.00507 to 1.00508 | −0.0071 to −0.0044 LSB | within 0.0019 LSB | −0.013 to +0.012 LSB | 0.403, 0.391 (seed 18) |
| fast | 1.00546 to 1.00548 | −0.0102 to −0.0058 LSB | within 0.0037 LSB | −0.016 to +0.020 LSB | 0.410, 0.395 (seed 18) |

Every seed held at every corner with both (dnl_ok 30 of 30, no missing code). The differences in dnl_max_lsb come in steps of about 0.004 LSB, the resolution to which the transition levels are searched, and they are largest where the worst code is 511, below the MSB's transition. The core reads the MSB heavier than the array does, and the cause is the comparator: its input capacitance changes with VX, and the weights deck reads each bit as the top plate's rise from about 0.36 V (tt) with that bit's plate alone high, which is 0.39 V for the MSB and halves bit by bit. A copy of the core without the comparator, run once at tt for seed 1, read the MSB within 0.0005 LSB of the array. In a conversion the comparator decides with VX at its trip, where the charge on its input is the same at every decision, so the transition levels follow the array's capacitances alone and the array's weights are the closer ones (doc/failures.md).

The slow and fast corners scale every unit of the array alike, so a seed gives the array the same capacitance ratios at every corner, and its dnl_max_lsb differed between corners by one step of the search (0.004 LSB) at most. From the whole core it differed by up to 0.011 LSB.

### Weights of the whole core

The weights part reads the charge steps of the top plate, not an .ac analysis, because the core's operating point needs gmin stepping at every corner (about 350 iterations at tt, 3.4 ms each) and fails gmin and source stepping alike at slow. Each bit rises as the bit above it falls, and the eleven steps are chained from D9 down; their sum, which is zero for exact steps, gives the top plate's drift over a step (−0.4 µV at tt), which is taken off. At tt the chained weights agree with an .ac analysis of the same core (top switch open, 10 kHz, run once while the deck was written) within 5e-6, 0.005 LSB, for every bit.

top_capacitance_pf is the charge into VIN over weight_total, so it holds the bottom plates' own parasitics and the sample switches' junctions as well as the top plate: 7.04 pF at tt, against 6.66 pF from the array's plates (6.47 pF, seed 1) over the core's weight_total. It sets only kT/C_T, 24.3 µV rms where 6.66 pF would give 25.0 µV, beside the comparator's 91 µV.

The run takes about 1110 time points at tt, and about 60 of them go to each of the eleven bit steps, mostly within 50 ns of the drivers' edges. Four cheaper settings were each run once at tt for seed 1 on 2026-12-21 and none was taken:

| setting | time points | CPU | against the deck as it stands |
|---|---|---|---|
| 10 ns and 20 ns edges on D9 to D0, in place of 2 ns | 1140, 1171 | longer | bits within 0.0005 LSB |
| step ceiling of 200 ns, in place of 50 ns | 1053 | unchanged | weight_total moved by 5.5e-5, 0.056 LSB at full scale |
| reltol 1e-4 in the deck | 656 | 0.45 times | weight_d8 and weight_d9 moved by 1.2e-5 and 1.0e-5, up to 0.012 LSB |
| trtol 28 in the deck | 803 | 0.85 times (13.5 to 14.5 s against 16.0 to 17.3 s) | bits within 0.002 LSB, tau_ns +0.56 ns |

The truncation tolerance would save about 2.5 s in each of the eight parameter runs of the whole core in a sign-off run (spectrum, agreement and the cdac_bit_order fault), 0.3 core-minutes, against a looser truncation check on every device of the core.

## Benches

| bench | parts | model run | figures |
|---|---|---|---|
| linearity | array (weights with `--at core_weights=1`) | transition levels of codes 1 to 1023, noise off, each by bisection to 0.004 LSB through the controller | dnl_ok, dnl_max_lsb, missing_codes, inl_max_lsb |
| spectrum | weights, noise, trim | −0.5 dBFS sine, 47 cycles in 1024 samples at 62.5 kS/s, noise on | sndr_db |

DNL and INL come from the transition levels with the mean width of codes 1 to 1022 as the LSB (INL against the end-point line); a code narrower than 0.01 LSB is missing. SNDR is the power of the signal bin over every other bin but DC, without a window. Both are in benches/measure.py with tests in tests/test_measure.py.

Each run compiles model/convert_tb.sv, the model and the controller with iverilog in its own folder, so a compile error fails the bench. The linearity bench leaves transition_levels.txt and the spectrum bench spectrum_codes.txt there, which doc/plot_linearity.py and doc/plot_spectrum.py draw from build/signoff/hublume/spec/linearity and spec/spectrum.

`python3 benches/model.py`, run in signoff's environment, is the parameter run alone and prints the parameter lines and nothing else, so its log can be the model's parameter file. Other benches call `measure_parameters`, `convert` (a list of DC inputs, noise on or off), `transition_levels` and `sine_codes` from benches/model.py. A parameter run that includes the noise part needs sg13g2_buf_2 in the bench's cells.

## Convergence

The parameter run was repeated at tt and at slow with reltol 1e-6 and every step ceiling cut by four (`signoff sim signoff/hublume.toml spectrum --corner tt -D reltol=1e-6 --at ceiling_divider=4`, the same at slow, and the linearity bench at tt with three seeds), against the sign-off options (reltol 1e-5, ceilings of 50 ns in the weights deck and 1 ns in the trim deck). These runs were made while the benches were written, on 2026-12-20, and are not part of CI.

| figure | tt, sign-off options | tt, tightened | slow, sign-off options | slow, tightened |
|---|---|---|---|---|
| weight_d9 … weight_d0 | | each within 2.5e-6 (0.003 LSB) | | each within 2e-6 (0.002 LSB) |
| weight_total | 0.972326 | 0.972244 | 0.972897 | 0.973126 |
| tau_ns | 137.04 | 136.59 | 144.08 | 143.68 |
| top_capacitance_pf | 7.040 | 7.050 | 7.665 | 7.684 |
| noise_uv_rms | 91.20 | 91.19 | 97.41 | 97.38 |
| offset_v | −0.75 mV | −0.75 mV | −0.25 mV | −0.25 mV |
| trim_step_mv | 1.2617 | 1.2617 | 1.0273 | 1.0273 |
| cal_shift_mv | 0.55 | 0.55 | 0.25 | 0.25 |
| dnl_max_lsb, seeds 1, 2, 3 | 0.2304, 0.2071, 0.2423 | 0.2343, 0.2071, 0.2423 | | |
| sndr_db | 60.76 | 60.53 | 60.65 | 60.85 |

The bit weights, the noise estimate and the trim figures hold. The total weight moves by 8e-5 at tt and 2.3e-4 at slow, up to 0.24 LSB of gain at full scale, which no row of the model judges but the agreement with the transistor codes will carry. The top plate's drift over a bit step was −0.4 µV (tt) and −1.0 µV (slow) under the sign-off options and −1.6 µV and +1.7 µV under the tightened ones, so it is partly numerical, and the 1.5 µs step that gives the total weight has no drift correction; taking the bit steps' drift off that step halves the difference at slow, so the drift is not all of it. With the model alone, noise seeds 1 to 6 gave 60.59 to 60.94 dB on the tt parameters of the sign-off options and 60.53 to 60.89 dB on the tightened ones, so the SNDR differences lie within the spread of a 1024-sample record.

The array part was repeated in the same way on 2026-12-21 (`signoff sim signoff/hublume.toml linearity --corner tt,slow --samples 3 -D reltol=1e-6 --at ceiling_divider=4`). Its .ac analysis of a linear network has no step ceiling, and every plate's capacitance printed the same to six digits under both options, so the weights, the trim code (32) and dnl_max_lsb of seeds 1 to 3 (0.2461, 0.1992 and 0.2344 at tt and at slow) were identical.

## Results while designing

Runs of `signoff sim` with the sign-off options, outside CI, three at a time on a machine shared with other work; CPU times are the bench's own children (ngspice, iverilog and vvp), and core-minutes are doc/cpu_table.py's sum over the run folders.

| bench | date | corner | runs | figure | CPU a run |
|---|---|---|---|---|---|
| linearity, array | 2026-12-21 | tt | seeds 1 to 30 | dnl_max_lsb 0.082 to 0.391, no missing code | parameters 0.8 to 1.2 s, model 2.5 to 3.8 s |
| linearity, array | 2026-12-21 | slow | seeds 1 to 30 | dnl_max_lsb 0.082 to 0.391, no missing code | parameters 0.7 to 1.1 s, model 2.3 to 3.8 s |
| linearity, array | 2026-12-21 | fast | seeds 1 to 30 | dnl_max_lsb 0.082 to 0.395, no missing code | parameters 0.8 to 1.1 s, model 2.0 to 3.8 s |
| linearity, `--at core_weights=1` | 2026-12-21 | tt | seeds 1 to 30 | dnl_max_lsb 0.086 to 0.410, no missing code | parameters 15.0 to 23.7 s, model 2.5 to 3.7 s |
| linearity, `--at core_weights=1` | 2026-12-21 | slow | seeds 1 to 30 | dnl_max_lsb 0.089 to 0.403, no missing code | parameters 14.7 to 21.0 s, model 2.5 to 3.7 s |
| linearity, `--at core_weights=1` | 2026-12-21 | fast | seeds 1 to 30 | dnl_max_lsb 0.082 to 0.410, no missing code | parameters 11.7 to 21.2 s, model 2.0 to 3.4 s |
| spectrum | 2026-12-21 | tt, slow, fast | nominal | sndr_db 60.759, 60.654, 60.731 | parameters 28.2, 29.2, 30.8 s, model 1.9 to 2.6 s |
| spectrum, cdac_bit_order patched on a copy | 2026-12-21 | tt, slow, fast | nominal | sndr_db 15.92 to 15.93 | parameters 29.2 to 29.9 s, model 2.4 to 3.1 s |
| spectrum | 2026-12-20 | tt, slow, fast | nominal | sndr_db 60.76, 60.65, 60.73 | parameters 34 to 43 s, model 3 to 6 s |

The 90 linearity runs from the array took 7.4 core-minutes (405 s of user CPU for the whole `signoff sim`, 4.8 to 5.2 s a run on average), and the same 90 from the whole core 33.9 (1885 s, 19 to 24 s a run). A linearity run now spends most of its time in the model's search for 1023 transition levels.

The ideal SNDR of a −0.5 dBFS sine on a 10-bit quantiser is 61.46 dB. The .noise estimate of 92 to 98 µV rms against the quantisation noise of 225 µV rms accounts for the rest.
