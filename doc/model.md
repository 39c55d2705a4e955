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
| weight_d0 … weight_d9 | 1 | 2^k/1024 | transient of the core, steps of the top plate |
| weight_total | 1 | 1 | transient of the core, step of VIN with TOPSW open |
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

benches/model.py measures the parameters on the kit's netlists through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the bench's corner and seed and writes model_parameters.txt in the run folder. It has three parts, each an ngspice run:

| part | deck | what it simulates |
|---|---|---|
| weights | benches/model_weights.sp | spice/hublume_core.spice from rest (uic): a VIN step with TOPSW closed, TOPSW opening, a VIN step with TOPSW open, then D9 to D0 high in turn for 200 ns each |
| noise | benches/noise.sp | the comparator's first stage at mid-evaluation, .noise weighted by its integration window |
| trim | benches/model_trim.sp | a comparator with its trim bank, three short bisections (7, 6 and 3 decisions) about the untrimmed trip |

The weights are read from the charge steps of the top plate, not from an .ac analysis, because the core's operating point needs gmin stepping at every corner (about 350 iterations at tt, 3.4 ms each) and fails gmin and source stepping alike at slow. Each bit rises as the bit above it falls, and the eleven steps are chained from D9 down; their sum, which is zero for exact steps, gives the top plate's drift over a step (−0.4 µV at tt), which is taken off. At tt the chained weights agree with an .ac analysis of the same core (top switch open, 10 kHz, run once while the deck was written) within 5e-6, 0.005 LSB, for every bit.

The trim bisections use a separate comparator instance of the same seed, so V_os is that of a comparator drawn by the run's seed, not the core's own instance. With noise off V_os and the trim only shift every transition alike, so the linearity bench runs the weights part alone.

## Benches

| bench | parts | model run | figures |
|---|---|---|---|
| linearity | weights | transition levels of codes 1 to 1023, noise off, each by bisection to 0.004 LSB through the controller | dnl_ok, dnl_max_lsb, missing_codes, inl_max_lsb |
| spectrum | weights, noise, trim | −0.5 dBFS sine, 47 cycles in 1024 samples at 62.5 kS/s, noise on | sndr_db |

DNL and INL come from the transition levels with the mean width of codes 1 to 1022 as the LSB (INL against the end-point line); a code narrower than 0.01 LSB is missing. SNDR is the power of the signal bin over every other bin but DC, without a window. Both are in benches/measure.py with tests in tests/test_measure.py.

Each run compiles model/convert_tb.sv, the model and the controller with iverilog in its own folder, so a compile error fails the bench. The linearity bench leaves transition_levels.txt and the spectrum bench spectrum_codes.txt there, which doc/plot_linearity.py and doc/plot_spectrum.py draw from build/signoff/hublume/spec/linearity and spec/spectrum.

Other benches call `measure_parameters`, `convert` (a list of DC inputs, noise on or off), `transition_levels` and `sine_codes` from benches/model.py. A parameter run that includes the noise part needs sg13g2_buf_2 in the bench's cells.
