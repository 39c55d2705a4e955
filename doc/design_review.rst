Design review
=============

Two reviews of the plan, made before design work and from the plan and the specification alone, found the faults R1 to R12. Each came with a failing case worked through the plan. The table keeps every finding, its fix and the test or run that covers it, with its state in the current design. Rows R10 to R12 come from the second review, which read the plan without simulating; each was checked here by a run of the bench that shows it. Rows P1 to P17 are changes to the plan, or faults in it, that simulation showed while the circuit was designed. Rows R20 to R30 come from a review of the landed converter and of the plan beyond the specification; those of the second power-on reset, the drawn array and the CDS mode stay open for the work that builds them.

A state names the run that made its figure. "Sign-off run" is `signoff run signoff/hublume.toml` as `make check` starts it; "single run" is `signoff sim` of one bench at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The trim search keeps a bit while OUT = 0, so it truncates and leaves up to a whole step; at slow 70 C a 1.2 mV step gives 29 of 30 passing samples with a chance of 0.08 to 0.42.
     - serious
     - One unit trim capacitor, present only while CAL is high, shifts the search by half a step so that it rounds. The plan put it on DIN; R12 shows that side doubles the error, so it is on DIP. Step at most 1.0 mV at slow 70 C with at least +-25 mV range.
     - trim deck (cal_shift_steps, project row trim_cal_half_step; range rows); offset deck, 30 samples at slow 0 C and 70 C; logic bench, a model offset 0.01 step inside the top of code 22's step, which the search must round up to 22
     - fixed in the comparator; offset_calibrated met at 0 C and 70 C with every one of the 60 samples giving a figure: -0.685 to +0.415 mV at 0 C and -0.615 to +0.365 mV at 70 C (single run of the offset bench at slow on the drawn comparator's extraction, 2026-12-20 18:53; the clean-clone sign-off run of 2026-12-20 19:48 (README, Results) for the row)
   * - R2
     - A Vtn + abs(Vtp) detector trips near 1.12 V at slow, so RST_N never rises on a ramp that stops at 1.0 V, and near 0.78 V at fast.
     - serious
     - The detector compares taps of a ladder of nine equal PMOS diodes, so its trip is a ratio of the supply and not one threshold; trip on a 1 ms ramp at most 0.95 V at slow and at least 0.85 V at fast.
     - por deck at 10 us, 100 us and 1 ms at every corner and at 0 C and 70 C, trip_v on a ramp to 1.3 V
     - fixed: trip 0.865 to 0.922 V and release 0.865 to 1.000 V over all 18 runs (single run of the por deck, all corners). The plan's delay of at most 1 us is not met at slow 0 C: see P4
   * - R3
     - With TOPSW closed for one cycle only, the plates' step to VSS leaves 2.2 mV on VX at slow, the search trims it as offset, and first codes land 3 to 4 LSB low.
     - serious
     - The plates sit in the calibration state for the whole 32-clock wait (SAMPLE open, EN high, D = 0, TOPSW closed).
     - startup deck prints vx_minus_vcm_mv when TOPSW opens (project row startup_top_plate_settled) and the trim code, at a DC input of 0.4 V
     - fixed in the controller; VX - VCM when TOPSW opens is within 0.0012 mV at every corner and both ramps, and the first code of 0.4 V is within +1 LSB (same run). At a 0 V input, the case that the review asked for, VX - VCM is -0.000005 mV when TOPSW opens at slow on the 10 us ramp, the trim code is 31 as at 0.4 V, and the first code is 0 (signoff sim of the startup bench with --at vin_dc=0, after the clock pin change, 2026-12-21); it is a single run outside CI
   * - R4
     - A kit capacitor as the pixel follows the corner, and a frame that sampled before the integration ended reads 253 and 506.
     - serious
     - The pixel capacitor is an ideal 1 pF bench element, the photocurrent pulse ends before the sampling edge, and each code is matched to its sampling edge 11 clocks before DVALID.
     - photodiode deck prints the pixel voltages at sampling; tests/test_photodiode.py rejects a frame sampled before the integration ended
     - fixed in the bench; the test passes in make check
   * - R5
     - A NAND set-reset latch on outputs that reset low drives OUT high in every precharge, so the controller reads a race and the resolve bench finds no edge for a positive input.
     - serious
     - A NOR set-reset latch on the second-stage outputs; resolve time taken on those outputs.
     - resolve deck with +0.4, +0.4 and -0.4 mV in consecutive cycles
     - fixed in the comparator; comparator_resolve met at every corner (same run)
   * - R6
     - The last decision is registered on the edge that loads DOUT and the trim hold register, so 0.2 V reads 257, every even code is missing and the trim LSB is always 1.
     - moderate
     - DOUT takes {SAR[9:1], ~OUT} and the hold register {SAR[9:5], ~OUT}.
     - tests/ctrl_tb.sv expects exactly 256 and 512 and a calibration that ends on an even code; the logic bench (tests/logic_tb.sv) checks exact codes around 256 and 512 and calibrations ending on odd and even codes on the model
     - fixed in the controller; the test passes in make check, and the logic bench gave no failure (single run of 2026-12-20)
   * - R7
     - The offset bench stepped the far plate of the top-plate capacitor, which each frame re-samples, so every frame tested only +0.1 to +1.0 mV.
     - moderate
     - The staircase is applied on INN through its own 100 ohm and 1 pF in 0.1 mV a decision, and a sample whose output never flips fails. The plan's +-3 mV is now +-1.45 mV: see P6.
     - offset deck
     - fixed in the bench. The project row offset_shift_response samples the top plate 0.5 mV below VCM after calibration and searches the trip again: the reported offset moves by 0.50 mV at 0 C and at 70 C (single run of 18:53)
   * - R8
     - Noise injected as trrandom with a 1 ns step is averaged over the first stage's integration, so each decision sees about 55 uV instead of 350 uV.
     - moderate
     - Each noise value is held for a whole clock and changes during precharge. The noise is sized by a .noise run of the same comparator, corner and sample in the bench's first ngspice process (P2).
     - offset deck; a print of the spread of decisions at a fixed input
     - fixed. The project row offset_decision_spread lets the controller search the noise draw that flips the decision at two fixed inputs one .noise sigma either side of the trip; ratio 1.00 at 0 C and 70 C (flipping draws -97.8 and +97.0 uV against a .noise estimate of 97.4 uV at 0 C; -115.7 and +114.8 uV against 115.2 uV at 70 C; single run of 18:53). With the noise as a source in series with INP that ratio was 1 by construction (R24); with the noise injected as a first-stage current the row reads 1.06 to 1.08
   * - R9
     - A row with samples and no corners ran at typical only, so the DNL seeds never met the worst corner.
     - moderate
     - The locked dnl rows name all three corners.
     - signoff run lists the dnl seeds at slow and fast
     - in the locked rows; the linearity bench runs 30 seeds at each of tt, slow and fast (dnl_max_lsb 0.207 to 0.250 in seeds 1 to 3 at each corner, single runs of 2026-12-20)
   * - R10
     - Slow silicon is tested only at 0 C and fast only at 70 C; a trip that rises with temperature could pass every row and still never release on a warm 1.0 V supply, or release below 0.8 V on a cold fast part.
     - serious
     - The por deck runs at 0 C and 70 C at every process corner, and the trip budget holds at both.
     - project rows por_release_each_temperature and por_trip_budget
     - the case held for the plan, and the detector does drift with temperature (slow: 0.902 V at 0 C, 0.922 V at 70 C; fast: 0.916 V at 0 C, 0.865 V at 70 C; single run of the por deck). Both rows met in that run
   * - R11
     - SAMPLE_OUT fell at cycle 4 while SAMPLE was still closed, so a column step from 0 V to 0.8 V lifted the floating VX above VDDA through the bottom plates and the top switch's PMOS lost charge.
     - serious
     - SAMPLE_OUT is high from cycle 0 until the rising edge of cycle 5, after SAMPLE has opened. The photodiode deck changes pixels at the falling edge of SAMPLE_OUT, including a 0 V to 0.8 V step.
     - project rows photodiode_dark_before_step and photodiode_bright_after_step; tests/ctrl_tb.sv
     - fixed in the controller; photodiode_dark_before_step and photodiode_bright_after_step met at every corner (the clean-clone sign-off run of 2026-12-20 19:48 (README, Results))
   * - R12
     - With the calibration unit on DIN the search stops half a step early, and once the unit is removed the residual is 0.5 to 1.5 steps instead of +-0.5.
     - serious
     - The CAL unit is on DIP, present only during the search.
     - trim deck prints cal_shift_steps (project row trim_cal_half_step, 0.35 to 0.65 steps)
     - the case held: on DIN the schematic's residual was +0.39 to +1.22 mV (trim deck at the corners). Fixed: on DIP; trim_cal_half_step 0.425 steps at slow 0 C and 0.511 at 70 C on the extraction (single run of the trim deck at slow after the latch-feed change, P8)
   * - R13
     - The run budget was below the first cut's measured costs (photodiode 13.4, power 19.3, offset 84 and trim 62 core-minutes in all); with the agreement bench and the model the run reaches about 376 core-minutes, 47 minutes on 8 cores at best.
     - serious (CI time)
     - The trim deck's 60 mismatch runs search only the untrimmed trip that offset_uncalibrated reads (benches/trim.py; 20 to 26 s of CPU a run against 93 s for the corner run with all searches). Trapezoidal integration, the output-only buffers dropped, the photodiode and power decks stopped after their last code, the power deck cut from 8 to 4 inputs.
     - the clean-clone sign-off run's logs; the README's CPU table
     - open, on the pending list (ci-time). In the clean-clone run of 2026-12-20 19:48 against the first cut's: trim 62.3 to 44.4 core-minutes and offset 84.4 to 64.4 (both now on the extraction, the offset with its own .noise); photodiode 40.2 to 56.6, startup 51.2 to 59.8 and por 16.3 to 25.8, the cost of reltol 1e-5 and of the extraction; 280 core-minutes in all, 52 minutes of wall time
   * - R14
     - The sign-off extraction writes each trim unit as its own device, so the comparator grows from 61 to about 177 transistors, and the offset and trim runs double.
     - serious (CI time)
     - layout/netlist.py merges equal parallel units of Magic's extraction into the schematic's devices and keeps Magic's capacitance; it is the comparator's `extracted` netlist (61 devices) and LVS matches it against the schematic.
     - resolve deck at slow on the schematic, the merged extraction and signoff's own extraction; offset bench's CPU on schematic and extraction
     - fixed: resolve at slow 51.7 s of CPU on the schematic, 60.4 s on the merged extraction, 134.9 s on signoff's own 181-device extraction (single runs); offset 45.3 s a sample on the schematic against 45.9 s on the extraction (means over the 120 runs of two single runs at slow)
   * - R15
     - The trim range at slow had 4.6% margin (+26.2 mV against 25); the drawn array adds about 12 fF on DIP and DIN beyond the 3 fF estimate, so the extracted range would fall to about +-22 to +-24 mV.
     - serious (trim_range rows)
     - 15 fF on DIP and DIN in the schematic, then the trim unit lengthened from 0.315 to 0.48 um: slow 0 C +21.2, +23.7, +25.8, +27.7, +28.5 and +29.3 mV for 0.315, 0.36, 0.40, 0.44, 0.46 and 0.48 um (trim deck at slow, schematic).
     - trim deck at slow on the schematic with the new loads, then on the extraction
     - fixed: DIP and DIN extract at 17.25 and 17.32 fF; range +32.3/-32.5 mV at slow 0 C and +-38.5 mV at 70 C on the extraction (single run of the trim deck after P8). The step at slow 70 C is 1.22 mV, over the plan's 1.2 mV: see P10
   * - R16
     - The planted trim-sides fault edited the comparator's schematic; with the layout key set every bench simulates the extraction, so the fault would change nothing.
     - serious (CI, fault coverage)
     - tests/faults/trim_sides.patch exchanges the arrays in the schematic and in layout/comparator.tcl together, so LVS still matches and the extraction carries the swap. The second circuit fault is in a block that stays schematic: tests/faults/por_tap.patch stacks the detector on the ladder's third tap, caught by por_trip_budget (trip 0.446 to 0.631 V, single run). The layout fault pair_finger_gate (one input-pair finger on the other gate) is caught by LVS in signoff/comparator.toml.
     - the sign-off runs' fault checks
     - fixed: trim_sides and por_tap caught in the sign-off run of signoff/hublume.toml, pair_finger_gate in that of signoff/comparator.toml (the clean-clone sign-off run of 2026-12-20 19:48 (README, Results))
   * - R17
     - A resolve case at +-0.4 mV about VCM after calibration passes or fails by where the residual offset falls, and it had passed in the run where the converter read 263.
     - moderate (a misleading check)
     - benches/replay.sp: the comparator alone on a floating 6.5 pF top plate stepped by its bottom plate, calibrated by the controller, then 20 decisions stepped from 200 mV down to 2 mV either side of the trip; each decision's sign is checked.
     - project row replay_wrong_decisions at every corner
     - built: 0 wrong decisions at tt, slow and fast (single run after P8; the clean-clone sign-off run of 2026-12-20 19:48 (README, Results))
   * - R18
     - An abutted A B B A row with shared diffusion gives LVS two extra transistors and DIP about 2 fF more than DIN, 0.7 mV of systematic offset.
     - moderate (LVS, trim margin)
     - A cross-coupled quad of the input pair, each finger on its own diffusion, dummies with every terminal on VSS that LVS drops, drains drawn alike and routed mirror-symmetric (layout/comparator.tcl).
     - LVS; the extraction's DIP and DIN
     - fixed: LVS matches 61 devices and 13 ports; DIP and DIN extract at 17.25 and 17.32 fF (0.07 fF apart); signoff/comparator.toml ends SIGNOFF PASS (the clean-clone sign-off run of 2026-12-20 19:48 (README, Results))
   * - R19
     - The first cut read 263 for 256 at fast because late decisions came out wrong; replayed on the comparator alone under reltol 1e-4 with gear the trips wandered from +2.8 to +7 mV with history, non-monotonic.
     - serious (every comparator figure at fast)
     - The sign-off options are reltol 1e-5 and gmin 1e-15 with trapezoidal integration, chosen by the convergence ladder below; the por, trim and resolve decks keep their own gear integration and the offset deck its gmin of 1e-12, all under reltol 1e-5. The cause: the truncation limit is reltol times the larger of a node's charge and chgtol (10 fC), too loose for latch nodes that hold a few fC.
     - the ladder below; make converge reruns the replay deck under both settings
     - fixed in the options; no history effect remains under converged settings (replay deck, ladder below)
   * - P1
     - A floating top plate drifted 65 uV/us at typical with every driver static: ngspice's default gmin of 1e-12 S across each of the 1024 MIM units.
     - serious (simulation only)
     - The sign-off options set gmin = 1e-15; the drift is then the top switch's own leakage.
     - every whole-converter bench
     - fixed in signoff/hublume.toml
   * - P2
     - The plan's offset deck sized its noise by a .noise analysis in the same deck, but a deck with a d_cosim instance runs one analysis per process.
     - moderate
     - The offset deck injects 125 uV rms a decision, the highest of the noise deck's estimates over the corners rounded up; it is a constant and does not follow a change of the comparator.
     - offset deck
     - closed: the offset bench is a command bench (benches/offset.py). Its first ngspice process runs .noise on the same comparator, corner and sample, and the transient in a second process injects that figure (92.8 to 102.4 uV at slow 0 C, 109.6 to 120.7 uV at 70 C over the 60 samples, single run of 18:53)
   * - P3
     - The photodiode deck with power-up, calibration and then a 200 us integration ran past 300 us of simulated time on the whole circuit.
     - moderate (CI time)
     - The converter powers up at 135 us while the pixels integrate. The column steps dark, bright, then parks on bright until the integration has ended, then 1 nA and 2 nA, at the falling edges of SAMPLE_OUT, so that the 1 nA frame samples after the integration has ended at every corner. A shorter variant without the parked frame (power-up at 122 us) stopped with a time step too small at typical and slow (doc/failures.md) and was withdrawn.
     - photodiode deck; tests/test_photodiode.py (a frame sampled before the integration ended fails)
     - changed in the bench
   * - P4
     - At slow 0 C the power-on reset releases only after the supply has reached 1.0 V on 10 us and 100 us ramps: its delay is longer than the plan's 1 us.
     - minor
     - none yet: the release still lies inside 0.8 to 1.0 V, and the converter's first code follows it by 56 clocks
     - por deck
     - open: on a ramp to 1.3 V the same delay puts the release above 1.0 V at slow-PMOS cold corners (P11)
   * - P5
     - Whole-circuit decks take longer than the plan's 2 to 5 minutes a run: a whole-converter run takes 13 to 20 core-minutes under a full load (photodiode 15, startup up to 13, power 19), and the 60 offset samples and 63 trim runs add about 90 and 67 core-minutes; the clean-clone run took 51 minutes on 8 cores.
     - serious (CI time)
     - so far: benches listed longest first, the offset deck cut to three frames, the startup deck to 70 us after the ramp. Not enough: the cost is in the clock edges of about 470 PSP devices (three to four Newton iterations at 30 ms a time point) and in the number of runs; the power run, which signoff starts last, alone takes 19 minutes
     - the sign-off run's logs
     - open, on the pending list (ci-time); see R13 for the levers and their gains. The power run (19 minutes) started 28 minutes into the converter's run of 2026-12-20 19:48, after the other benches, and ended it. With the model, agreement, logic and flow benches the clean-clone run of 2026-12-21 01:24 took 61 minutes (318 core-minutes); the benches start in the order of the locked rows, so the two agreement runs (27 minutes each) started 29 minutes into the converter's run and ended its simulations
   * - P6
     - The offset deck took about 4 CPU-minutes a sample under a full sign-off load, 60 samples in all, and one sample in 30 stopped with a time step too small and printed figures from stale measures.
     - serious (CI time, a false figure)
     - The staircase covers +1.45 to -1.45 mV (30 decisions, three frames) instead of +-3 mV: the limit is 1.2 mV, so a sample beyond the staircase fails either way, and gets the staircase's end as its figure. The step ceiling is 50 ns (the same decisions as 10 ns on the samples compared), abstol is 1e-14 and rshunt 1e12, and the deck prints nothing when its transient stops early.
     - offset deck
     - closed: under trapezoidal integration with reltol 1e-5 (R19) every one of the 60 samples runs to its end at 0 C and 70 C (single run of 18:53 on the extraction, 34 to 53 s of CPU a sample); the staircase has given way to the controller's own search of the trip (10 uV a code)
   * - P7
     - At ff, 1.3 V, 70 C the comparator's late decisions in a conversion do not follow its input: in the photodiode deck's 1 nA frame it kept the bit with the top plate 3.2, 4.7 and 5.4 mV above VCM and dropped it at 6.2 mV, so 0.2 V read 263. The first stage did see the sign (DIP fell about 4 ns before DIN out of about 40 ns), so the second stage decided against it. The same decisions moved with the simulator's step control (fast first code 513 with a 100 ns step ceiling, 510 with 5 ns). The trim deck at fast, with no mismatch, finds the untrimmed trip at -5.8 mV and a trim step of 1.95 mV (0.84 mV at slow), so the comparator's own balance moves far at this corner.
     - serious (photodiode rows at fast)
     - none yet. The second stage must take the first stage's lead before both outputs have fallen; candidates are a stronger latch feed at the fast corner or a first-stage tail that tracks it, with a resolve case that checks the sign of small inputs at fast
     - photodiode deck at fast; resolve deck
     - closed: the error was the solver's (R19). Under trapezoidal integration with reltol 1e-5 the photodiode deck reads 255 and 511 at fast, the same with reltol 1e-6 and a quarter of the step ceiling (convergence ladder below), and the replay deck finds no wrong decision at fast. P8 is a second fault at the same corner that the ladder did not show
   * - P8
     - With the trim unit at 0.48 um, all four mismatch samples at ff, 1.3 V, 70 C were untrimmable in the trim deck: the latch fired only after DIP and DIN had both fallen and converged to within 0.08 to 0.13 mV, so the second stage saw almost none of the first stage's lead.
     - serious (offset at fast)
     - The latch's feed devices XM16 and XM17 are 0.13 um long instead of 0.5 um, so the latch starts while DIP and DIN still differ; the layout's via moved, DRC and LVS pass.
     - trim deck at fast 70 C with four samples; resolve and replay decks
     - fixed: the four samples untrimmed -5.53 to -3.34 mV, range +49.7 to +51.8 / -40.9 to -46.0 mV, all trimmable; resolve 65.6 to 76.1 ns at tt, slow and fast (single runs). The specification judges offset over mismatch at slow only, so no row covers the fast corner's mismatch
   * - P9
     - Crossed corners: sf and fs at 1.0 V 0 C and 1.3 V 70 C, ss at 1.0 V 70 C, ff at 1.0 V 0 C, and ss and ff against fast and slow passives; each block's shortest bench once, outside CI (sweeps/crossed.toml, make crossed).
     - check
     - none needed so far
     - make crossed: por at three ramps, trim, resolve, replay and startup at each crossing
     - comparator and converter met at every crossing: trim range +32.2/-32.5 mV at worst (ss_passives_fast), cal shift 0.446 to 0.511 steps, resolve 54.4 to 84.9 ns (worst ss_1v0_hot), replay 0 wrong decisions, startup first code 512 to 513 for 0.4 V with trim code 31 and 56 clocks (make crossed on the drawn comparator after P8, 2026-12-20 19:00 to 19:37; ss, 1.3 V, 0 C added afterwards and run alone: range +35.2/-35.8 mV, resolve 68.5 ns, 0 wrong decisions, first code 512 with trim code 31). The power-on reset misses por_release at slow-PMOS cold crossings with the high supply: 1.068 V at sf, 1.3 V, 0 C and 1.225 V at ss, 1.3 V, 0 C on the 10 us ramp (1.025 V on the 100 us ramp), and it pulses RST_N high for about 0.4 us near 0.61 V at sf, 0 C; see P11
   * - P10
     - The trim step at slow 70 C is 1.22 mV on the extraction after P8, over the 1.2 mV that R15 set as the plan's budget.
     - minor
     - none: the budget served the offset rows, which are met with margin (worst -0.685 mV against 1.2 mV over 120 samples at slow)
     - trim deck and offset bench at slow
     - accepted; the plan's budget is read as a guide for the offset rows, which judge it
   * - P11
     - Near its trip the detector's output falls by only tens of mV a microsecond at slow-PMOS cold corners (a fraction of a nA into about 8 fF on DET), so on fast ramps to 1.3 V the reset releases 1 to 10 us after the supply has passed the trip: 1.225 V at ss, 1.3 V, 0 C on a 10 us ramp. The locked corners test slow only at 1.0 V, where the supply stops below the late release.
     - serious (por_release outside the locked corners)
     - none yet. Removing the coupling capacitor XM23 from DET brought sf, 1.3 V, 0 C to 1.005 V but widened the low-supply pulse to 0.60 to 0.88 V; doubling every detector and mirror device made it 1.190 V, because the ladder's taps carry the larger gates late on a fast ramp; DET's own devices four times wider with the mirrors unchanged moved the trip to 1.076 V at ss, 0 C and released RST_N at 0.60 to 0.74 V on the 10 us ramp (doc/failures.md). After three attempts the detector needs a new topology, whose trip and delay are not set by the same nA currents
     - make crossed-por at ss_1v3_cold and sf_1v3_hot
     - open, on the pending list (crossed-por-release)
   * - P12
     - The plan measured the model's bit weights with an .ac analysis of the core. Every operating point of the core falls back to gmin stepping (about 350 iterations at tt), and at slow it fails gmin and source stepping alike, because the power-on reset's detector needs about 4700 iterations of source stepping on its own.
     - moderate (the model's parameters at slow)
     - The weights deck starts the core from rest (uic, the reset's ladder and the output latch set near their settled levels) and reads each weight as a settled step of the top plate when one driver input rises as the one above it falls, with the chain's drift taken off. At tt these agree with an .ac run of the same core within 5e-6 (0.005 LSB) for every bit.
     - benches/model_weights.sp; the model's convergence table (doc/model.md)
     - changed in the plan. The transient costs 21 to 27 s of CPU a run against the 15 s aimed at, so a linearity run took about half a core-minute. The linearity bench now reads its weights from an .ac analysis of the cdac alone (0.7 to 1.0 s, doc/model.md), and the spectrum and agreement benches keep the transient (pending: model-parameter-time)
   * - P13
     - The total weight w_T, read from one 1.5 us step of VIN with the top switch open, moves by 8e-5 at tt and 2.3e-4 at slow when reltol goes to 1e-6 with a quarter of the step ceiling, up to 0.24 LSB of gain at full scale, because the floating top plate's drift in that step is partly numerical.
     - minor (model gain)
     - none: no model row judges gain, and the agreement bench compares the model's codes with the whole converter's at eight inputs up to 0.75 V
     - agreement bench at tt and slow
     - accepted; the bit weights, which set DNL and SNDR, hold within 0.003 LSB
   * - P14
     - The agreement inputs (k + 0.5)/8 of VREF fall exactly on the transitions to codes 64 + 128k, so either code is right for the transistors and for the model, and a difference of one LSB is a tie and not an error.
     - minor (model_agreement)
     - none: the inputs are the specification's, and its 2 LSB tolerance covers a tie on either side
     - agreement bench
     - accepted; both gave 64 + 128k at tt (single runs of 2026-12-20)
   * - P15
     - The kit's minimal KLayout deck, run by the stock flow on the routed controller, reports its twelve whole-die density rules (global Activ, GatPoly and Metal1 to Metal5 density, Metal1 to Metal4 coverage in 800 um windows). The block is 151 um square, smaller than the window, and the stock flow fills metal only.
     - minor (flow_violations)
     - flow/run.py counts every other rule in violations and prints the density rules apart, by name, as density_violations; they are judged where the macro sits in a filled die
     - flow bench
     - open, on the pending list (flow-density)
   * - P16
     - A fall to 0 V left DET below VSS and other nodes charged; the reset then released at 0.46 V.
     - serious
     - Collapse clear; XM23's channel on DET.
     - por_release_after_power_down
     - fixed: 0.865 to 1.000 V (single run)
   * - P17
     - The datasheet and README named the late release only at slow-PMOS cold corners with 1.3 V; it also occurs at 70 C, and no crossing runs slow between 1.0 and 1.3 V.
     - minor
     - both widened
     - make crossed-por
     - closed
   * - R20
     - por_release cannot fail at slow: the locked slow ramp stops at 1.0 V, and at ss, 0 C the release comes after the ramp has ended, so it reads 0.99998 V on the 10 us and 100 us ramps. Carried to 1.3 V, the same reset releases at 1.225 V at ss, 0 C.
     - serious (start-up)
     - A second power-on reset whose decision is not made by the currents that set its trip; its release judged on ramps carried to 1.3 V, with a delay from trip to release of at most 0.3 us.
     - por deck on ramps to 1.3 V at every corner, 0 C and 70 C (project rows); make crossed-por
     - open, for the second power-on reset. The por deck at slow gives the release 5.5 us after the supply passes the 0.9015 V trip on the 10 us ramp and 10.9 us on the 100 us ramp at 0 C (single run, 2026-12-21, with a measure of the release time added to the run's deck); on the pending list (crossed-por-release, por-delay)
   * - R21
     - The reset's nine 16/2 um diodes draw 320 nA at ff, 1.3 V, 70 C, 0.42 uW, more than two thirds of the converter's typical power, and no row reads it; a bank repeats it in every column.
     - serious (power)
     - At most 50 nA at ff, 1.3 V, 70 C, from a transient after release, in the second reset; one reset for a bank through an RST_N input.
     - por deck prints idle_na at every corner (project row of the second reset)
     - open, for the second power-on reset. The por deck prints idle_na without a row: 27.1 nA at tt (single run, 2026-12-21)
   * - R22
     - The controller and the core's control buffers are on VDDD and the reset watches VDDA. With VDDD late, the reset synchroniser never sees a reset and the trim search starts from any state; with VDDD at 1.0 V and VDDA at 1.3 V, PMOS gates driven from VDDD leak.
     - serious (integration)
     - VDDA and VDDD are one rail at the macro, ramped together within 50 mV; a split supply is a limitation.
     - datasheet
     - closed in the datasheet (Operating conditions and Limitations); every bench ramps both supplies together
   * - R23
     - The comparator's noise figure, which also sizes the offset bench's injected noise and the model's, came from a hand-written copy of the first stage (w=4u ng=2 with its own tail switch) and not from the extraction that every other comparator bench simulates.
     - moderate (a figure's source)
     - The noise deck holds the comparator instance itself: sense sources hold its DIP and DIN at the mid-evaluation voltage with the clock high, and the differential drain-current noise is referred to INP, which the analysis drives through 1 ohm in place of the transient's 1 G. The window weighting and the label of an estimate are kept. A small deck first showed that a top-level source on xdut.dip holds the subcircuit's own node.
     - noise deck at tt, slow and fast (stretch row comparator_noise); the same under reltol 1e-6 and a quarter of the step ceiling
     - fixed: 91.62, 97.97 and 94.84 uV rms at tt, slow and fast against 91.20, 97.41 and 94.33 uV from the copy (single runs of the noise deck, 2026-12-21). The extraction's pair and tail have the copy's sizes, and both give 26.4 uS of differential transconductance at tt and densities within 0.4% of each other up to 30 MHz. With the drains held, the wiring capacitance on DIP and DIN and the trim bank's capacitors carry no signal current and enter only through the window, which both runs take from the same transient of the comparator. The rise of 0.5% comes from the trim drivers (the TRIMB5 inverter and the TRIM4 and TRIM5 buffers), whose drain noise couples through the bank's MOS capacitors into the held outputs above 30 MHz (3.5% more density at 100 MHz, 29% at 316 MHz), where the window weights little. Tightened: 91.61, 97.93 and 94.83 uV. The model's spectrum bench carries the new figure with the same SNDR (60.759, 60.654 and 60.731 dB)
   * - R24
     - offset_decision_spread was 1 by construction: the noise entered as an ideal source in series with INP, so the two draws that flip the decision lay exactly one input step apart whatever the .noise figure, and the row could not fail.
     - moderate (a check that cannot fail)
     - Each draw enters as a differential current between DIP and DIN, the draw times half the transconductance with which the .noise run refers its drain-current noise (its weighted output current over its input-referred figure), and INP sits on the top plate. The ratio then compares the .noise referral with what a decision sees. The planted fault offset_noise_gain (tests/faults/offset_noise_gain.patch) doubles the injected current.
     - offset bench at slow, 0 C and 70 C; fault offset_noise_gain
     - built: 1.076 at 0 C (flips -89.2 and +93.0 uV against 97.97 uV) and 1.062 at 70 C (-110.2 and +108.4 uV against 116.1 uV), and 1.067 at both under reltol 1e-6 with a quarter of the step ceiling (signoff sim of the offset bench at slow, 2026-12-21). The first stage's outputs start to fall about 3.5 ns after the clock's mid-swing (the noise deck's transient at slow), so the pair conducts for 94% of the 56.3 ns window that the estimate assumes while the injected current acts through all of it, in line with the 6 to 8% excess. The patched copy fails the row: 2.133 at slow 0 C and at 70 C (signoff sim of the offset bench on a copy of ddd38a4 with the patch, nominal sample, 2026-12-21 08:30). The fault reruns the two nominal runs, about 2.4 core-minutes
   * - R25
     - At fast the converter's trip sat +0.93 to +1.69 mV above the top plate's balance in every conversion of the photodiode run (0 V read 2, 0.2 V read 257, 0.4 V read 513), while the calibration decided with VX 0.41 to 0.55 mV above VCM, drifting about 27 uV a microsecond. The trim step at fast is 1.5 mV and no offset row ran at fast.
     - serious (margin at fast)
     - Project row offset_calibrated_fast holds ten mismatch samples at fast to 1.2 mV each. The conversion offset of the nominal comparator at fast splits into (a) the trim's rounding, +0.64 mV, (b) the top plate's state, 0.00 +-0.03 mV, and (c) leakage of the floating top plate, +0.19 to +0.43 mV. For (a), the offset bench brackets the trip at trim code 31 between +1.017 and +1.079 mV of VX - INN, and the calibration's last decision saw VX - VCM = +0.409 mV. For (b), the first stage's differential (DIN - DIP when their mean falls through 1.0 V) against VX - VCM in the converter lies within 0.03 mV of the offset bench's, and the top switch's opening step is +0.544 to +0.552 mV in conversion against +0.545 mV in calibration. For (c), the input pair's gate current in evaluation (385 pA at VX = VCM, 4.5 nA at VCM + 0.4 V, DC at ff, 1.3 V, 70 C) drains VX while the pair's channel sits at VSS after each decision: 0.136 mV by the last trim decision, 0.33, 0.57 and 0.35 mV by the last decisions of 0.2, 0 and 0.4 V, most at 0 V, where the first trials lift VX by 389 and 194 mV. The shares add up to the codes read.
     - offset bench at fast, ten samples and the nominal run; one whole-converter run at fast (power-up with 10 us ramps, then 0.4, 0 and 0.2 V, comparator nodes saved); DC gate current of the extracted comparator
     - open. offset_calibrated_fast met: -0.485 to +0.635 mV over the ten samples, the same under reltol 1e-6 with a quarter of the step ceiling in samples 1 and 2 (signoff sim of the offset bench at fast, 2026-12-21). The converter's offset at fast is 0.85, 1.07 and 0.83 mV (1.1 to 1.4 LSB) at 0.4, 0 and 0.2 V (codes 513, 2 and 257; whole-converter run at fast, 2026-12-21 08:34). With the 1.40 mV step the rounding alone can take 0.70 mV, so 1 LSB at every sample needs the leakage share below about 0.08 mV. The controller cannot move the calibration closer to the conversion's decisions without changing the 32-clock wait or the 56-clock start-up. The lever is in the drawn comparator: opening the first stage's tail once the output latch has decided keeps the pair's channel near 0.33 V instead of VSS for the last 420 ns of each evaluation, which at these gate currents cuts the leakage share several times; a smaller input pair cuts it in proportion to its area. Neither is made. The trim deck's trips at fast read 3.9 mV low at the time, because its INP is set through 1 G and the pair's gate passes 3.9 pA in precharge, so the shares use the offset bench; the trim decks now take each trip from the applied differential (doc/failures.md)
   * - R26
     - Bit lines on Metal5 under the TopMetal1 sheet couple about 80 aF a micrometre to VX; the line to the single unit near the array's centre adds 0.7 of a unit, ±0.7 LSB of DNL in every seed.
     - serious (DNL once drawn)
     - Bit lines on Metal4 beneath the Metal5 plates, which screen them; the coupling budget checked on the extraction as the total from VX to each net.
     - the cdac's own row and the dnl rows on the extracted array
     - open, for the drawn array
   * - R27
     - A common n-well for the reset's ladder makes its taps follow the slope factor n (T2 from 0.38 to 0.57 of VDDA for n from 1.2 to 1.5), larger than the planted tap fault; cutting its current raises the taps' resistance and makes them lag on fast ramps.
     - serious (reset trip)
     - Each ladder device in its own well tied to its source, the current cut by channel length, an equal bridging capacitor across each device.
     - por deck on the 10 us ramp at every corner and crossing
     - open, for the second power-on reset
   * - R28
     - A reset delay of 1 us releases at 1.032 V at ss, 1.3 V, 0 C from a 0.902 V trip on a 10 us ramp, and at the top of a brown-out's recovery edge.
     - serious (start-up)
     - Delay from trip to release at most 0.3 us; brown-out recovery at the slope of the 10 us ramp.
     - por deck; brown-out case
     - open, for the second power-on reset; the present reset's delay is on the pending list (por-delay)
   * - R29
     - The sign-off run took 358 core-minutes in a clean-clone run (72 minutes on 8 cores), three hours on the two-core machine that CI may get, which stops after 120 minutes.
     - serious (CI)
     - 200 core-minutes for the whole run; the locked file lists the longest rows first; every new bench has its budget line before it is built (README, Run budget).
     - the clean-clone run's folders, read by doc/cpu_table.py; the README's run-time table
     - met: 190 core-minutes of simulation by doc/cpu_table.py and 27 minutes of wall time on 8 cores, both configurations SIGNOFF PASS (the clean-clone run of bec146a, 2026-12-21 09:36). Levers taken, with their gains in the README (Run time): the clock pin without its input buffer (0.58 and 0.66 of the whole converter's transient iterations in the startup and photodiode decks at tt), the power deck over two frames, the por deck stopped after its ramp, the linearity weights from the cdac alone, the trim deck's mismatch runs in 9 halvings, and the locked file's order. xtrtol 7 was tried and withdrawn (doc/failures.md). Every new bench takes its line in the README's run budget first
   * - R30
     - In CDS mode a 0 V reset level moved by −20 mV still reads 0, so the difference errs by 26 LSB, and a bright pixel moved up clips at 1023.
     - moderate (CDS mode)
     - The reset level lies between 0.1 and 0.2 V in CDS mode, and a conversion at 0 or 1023 marks the difference as clipped; judged on the model with noise off and in one transistor run.
     - CDS bench
     - open, for the CDS mode

Convergence ladder
------------------

Each deck was run under the adopted sign-off options (A: method=trap, reltol=1e-5, gmin=1e-15, the deck's own step ceiling, and the deck's own method or gmin where it sets one) and under tightened ones (T: reltol=1e-6 and a quarter of the step ceiling). A deck counts as converged when its codes, trim code and offset are the same under both. Every run below is a single run outside CI unless the row names a clean-clone run; "schematic" runs were made before the comparator was drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 36 30 20

   * - deck
     - settings tried
     - result
     - cost
   * - replay, fast, trim code 34
     - reltol 1e-4 with gear (the first cut's options); gear with xtrtol=7; trap reltol 1e-4 with chgtol 1e-15; A; T
     - 2, 6, 0, 0 and 0 wrong decisions; A and T take the same decisions. A tighter chgtol alone mends it, which places the cause in the truncation limit on few-fC latch nodes
     - about 3 core-minutes a pass
   * - photodiode, tt, slow, fast (schematic)
     - A; T
     - codes 0, 1023, 256, 512 at tt and slow and 0, 1023, 255, 511 at fast under both
     - A 792 to 1013 s of CPU; T 2100 to 2500 s
   * - startup, tt, slow, fast, 10 us and 100 us ramps (schematic)
     - A; T
     - first code of 0.4 V 512, 512, 511, trim code 31, 31, 32, 56 clocks, the same under both at both ramps
     - A about 58 core-minutes a pass
   * - photodiode, tt, slow, fast (extraction, after P8; A is the clean-clone sign-off run of 2026-12-20 19:48, T a single run of 21:33)
     - A; T
     - dark, bright, 1 nA and 2 nA codes 0, 1023, 256, 512 at tt and slow and 2, 1023, 257, 513 at fast under both
     - A 1059 to 1165 s of analysis; T 2049 to 2302 s
   * - startup, tt, slow, fast, 10 us ramp (extraction, after P8; same two runs)
     - A; T
     - first code of 0.4 V 512, 512, 513, trim code 31, 56 clocks under both, and the release voltage within 0.03 mV; VX - VCM when the top switch opens within 0.0013 mV under both
     - A 484 to 516 s of analysis; T 635 to 674 s
   * - offset, slow, 0 C and 70 C, samples 14, 19 and nominal (schematic; make ladder)
     - A; T
     - the same trim code and search code in all six pairs; nominal shift response 0.5 mV and spread ratio 1.00 under both
     - T 1.6 to 1.9 times the CPU of A
   * - trim, slow, 0 C and 70 C, samples 14, 19 and nominal (extraction; python3 benches/ladder.py trim --seeds 14,19,nominal, 2026-12-20 21:40)
     - A, here the deck's own gear with trtol=1; T
     - the same figures in all six pairs: untrimmed trip -5.66, +1.09 and -0.41 mV at 0 C and -6.59, +0.97 and -0.59 mV at 70 C; nominal range +32.34/-32.47 mV, step 1.029 mV, cal shift 0.425 steps at 0 C and +-38.53 mV, 1.223 mV, 0.511 steps at 70 C
     - T 1.7 to 2.9 times the CPU of A
   * - power, tt
     - A; T
     - 0.5996 uW under A (VDDA 0.4192, VREF 0.1804, VCM -0.0460 uW) and 0.5992 uW under T (0.4188, 0.1804, -0.0460 uW)
     - A 1040 s of analysis, T 2151 s
   * - agreement, tt (A: single run of 2026-12-20 23:25; T: python3 benches/agreement.py --option reltol=1e-6 --ceiling-divider 4 in that run's netlists, 2026-12-21)
     - A; T
     - transistor codes 64, 192, 320, 448, 576, 704, 832, 960 and the model's codes equal to them under both, model trim code 31
     - A 1579 s of CPU, T 2909 s (under the load of a sign-off run)
   * - model parameter run, tt and slow (weights, noise and trim decks; signoff sim of the spectrum bench with -D reltol=1e-6 --at ceiling_divider=4, 2026-12-20)
     - A; T
     - bit weights within 2.5e-6 (0.003 LSB), noise estimate within 0.03 uV, offset, trim step and cal shift identical; the total weight moved by 8e-5 at tt and 2.3e-4 at slow (P13). DNL of seeds 1 to 3 at tt 0.2304, 0.2071, 0.2423 under A and 0.2343, 0.2071, 0.2423 under T (doc/model.md, Convergence)
     - A 21 to 27 s for the weights deck; T not recorded
   * - por, crossed corners
     - reltol 1e-4 and 1e-5, both with the deck's own gear integration
     - two of 48 runs stopped with a time step too small at the Schmitt snap under the first; both ran to their ends under the second
     - about 2 times the CPU
   * - photodiode, tt, slow, fast (extraction, clock pin without its input buffer; A is the clean-clone run of bec146a, T single runs of 2026-12-21 with reltol 1e-6 and a 25 ns ceiling)
     - A; T
     - dark, bright, 1 nA and 2 nA codes 0, 1023, 256, 512 at tt and slow and 2, 1023, 257, 513 at fast under both
     - T 930 to 1236 s of analysis under a load of about eight runs
   * - startup, tt, slow, fast, 10 us and 100 us ramps (same change, same two sets of runs)
     - A; T
     - first code of 0.4 V 512, 512, 513, trim code 31 and 56 clocks under both at both ramps; VX - VCM when the top switch opens within 0.0014 mV of each other; release within 0.03 mV
     - T 80561 to 99653 transient iterations
   * - power, tt, two frames (same change)
     - A; T
     - 0.59997 uW under A and 0.60028 uW under T
     - T 536 s of analysis
   * - agreement, tt and slow (same change; T with --at ceiling_divider=4)
     - A; T
     - transistor codes 64, 192, 320, 448, 576, 704, 832, 960 at tt and at slow under both
     - T 1850 to 1933 s of analysis
   * - offset on the extraction, slow 0 C and 70 C and fast, samples 1 and 2 and nominal, the noise injected as a first-stage current (single runs of 2026-12-21)
     - A; T
     - the same trim codes, search codes and offsets in every pair; spread ratio 1.076 and 1.062 under A, 1.067 under T
     - T 1.6 to 2.0 times the CPU of A
   * - resolve, tt, slow, fast (extraction; T with reltol 1e-6 and a 0.25 ns ceiling, single runs of 2026-12-21)
     - A; T
     - 67.143, 65.591 and 76.092 ns under A, 67.270, 65.729 and 76.127 ns under T, every decided sign the same
     - A about 70 s a run, T about 155 s
   * - noise, tt, slow, fast (extraction, single runs of 2026-12-21)
     - A; T
     - 91.62, 97.97 and 94.84 uV rms under A, 91.61, 97.93 and 94.83 under T
     - 1.5 to 3 s a run
   * - linearity bench with the array's weights, tt and slow, seeds 1 to 3 (signoff sim with -D reltol=1e-6 --at ceiling_divider=4, 2026-12-21)
     - A; T
     - the same weights, trim code and DNL in every pair
     - 0.7 to 1.2 s for the array's .ac run
