Design review
=============

Two reviews of the plan, made before design work and from the plan and the specification alone, found the faults R1 to R12. Each came with a failing case worked through the plan. The table keeps every finding, its fix and the test or run that covers it, with its state in the current design. Rows R10 to R12 come from the second review, which read the plan without simulating; each was checked here by a run of the bench that shows it. Rows P1 onwards are changes to the plan, or faults in it, that simulation showed while the circuit was designed.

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
     - trim deck (cal_shift_steps, project row trim_cal_half_step; range rows); offset deck, 30 samples at slow 0 C and 70 C
     - fixed in the comparator; offset rows in the sign-off run: 58 of 60 samples ran and all lie between -0.7 and +0.9 mV; 2 samples stop with a time step too small, so offset_calibrated has no value and stands on the pending list (clean-clone sign-off run of 2026-12-20 06:30)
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
     - fixed in the controller; VX - VCM when TOPSW opens is within 0.0012 mV at every corner and both ramps, and the first code of 0.4 V is within +1 LSB (same run). The case at a 0 V input that the review asked for is not run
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
     - tests/ctrl_tb.sv expects exactly 256 and 512 and a calibration that ends on an even code
     - fixed in the controller; the test passes in make check
   * - R7
     - The offset bench stepped the far plate of the top-plate capacitor, which each frame re-samples, so every frame tested only +0.1 to +1.0 mV.
     - moderate
     - The staircase is applied on INN through its own 100 ohm and 1 pF in 0.1 mV a decision, and a sample whose output never flips fails. The plan's +-3 mV is now +-1.45 mV: see P6.
     - offset deck
     - fixed in the bench. The review's check that a known 0.5 mV shift moves the reported offset by 0.5 mV is not run
   * - R8
     - Noise injected as trrandom with a 1 ns step is averaged over the first stage's integration, so each decision sees about 55 uV instead of 350 uV.
     - moderate
     - Each noise value is held for a whole clock and changes during precharge.
     - offset deck; a print of the spread of decisions at a fixed input
     - noise held a clock: fixed, after the deck's first cut changed its value 250 ns into the evaluation (doc/failures.md). The spread print is not built and stands in signoff/pending
   * - R9
     - A row with samples and no corners ran at typical only, so the DNL seeds never met the worst corner.
     - moderate
     - The locked dnl rows name all three corners.
     - signoff run lists the dnl seeds at slow and fast
     - in the locked rows; the model and its linearity bench are not built, so the rows stand in signoff/pending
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
     - fixed in the controller; 58 of 60 samples ran and all lie between -0.7 and +0.9 mV; 2 samples stop with a time step too small, so offset_calibrated has no value and stands on the pending list (clean-clone sign-off run of 2026-12-20 06:30)1
   * - R12
     - With the calibration unit on DIN the search stops half a step early, and once the unit is removed the residual is 0.5 to 1.5 steps instead of +-0.5.
     - serious
     - The CAL unit is on DIP, present only during the search.
     - trim deck prints cal_shift_steps (project row trim_cal_half_step, 0.35 to 0.65 steps)
     - the case held: on DIN the schematic's residual was +0.39 to +1.22 mV (trim deck at the corners). Fixed: on DIP; 58 of 60 samples ran and all lie between -0.7 and +0.9 mV; 2 samples stop with a time step too small, so offset_calibrated has no value and stands on the pending list (clean-clone sign-off run of 2026-12-20 06:30)2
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
     - open: the constant must be renewed by hand when the comparator changes
   * - P3
     - The photodiode deck with power-up, calibration and then a 200 us integration ran past 300 us of simulated time on the whole circuit.
     - moderate (CI time)
     - The converter powers up at 130 us while the pixels integrate. The column steps dark, bright, then parks on dark until the integration has ended, then 1 nA and 2 nA, at the falling edges of SAMPLE_OUT, so that the 1 nA frame samples after the integration has ended at every corner. A shorter variant without the parked frame (power-up at 122 us) stopped with a time step too small at typical and slow (doc/failures.md) and was withdrawn.
     - photodiode deck; tests/test_photodiode.py (a frame sampled before the integration ended fails)
     - changed in the bench
   * - P4
     - At slow 0 C the power-on reset releases only after the supply has reached 1.0 V on 10 us and 100 us ramps: its delay is longer than the plan's 1 us.
     - minor
     - none yet: the release still lies inside 0.8 to 1.0 V, and the converter's first code follows it by 56 clocks
     - por deck
     - open
   * - P5
     - Whole-circuit decks take longer than the plan's 2 to 5 minutes a run: a whole-converter run takes 13 to 20 core-minutes under a full load (photodiode 15, startup up to 13, power 19), and the 60 offset samples and 63 trim runs add about 90 and 67 core-minutes; the clean-clone run took 51 minutes on 8 cores.
     - serious (CI time)
     - so far: benches listed longest first, the offset deck cut to three frames, the startup deck to 70 us after the ramp. Not enough: the cost is in the clock edges of about 470 PSP devices (three to four Newton iterations at 30 ms a time point) and in the number of runs; the power run, which signoff starts last, alone takes 19 minutes
     - the sign-off run's logs
     - open: the run is over the 30 minutes that the project aims at
   * - P6
     - The offset deck took about 4 CPU-minutes a sample under a full sign-off load, 60 samples in all, and one sample in 30 stopped with a time step too small and printed figures from stale measures.
     - serious (CI time, a false figure)
     - The staircase covers +1.45 to -1.45 mV (30 decisions, three frames) instead of +-3 mV: the limit is 1.2 mV, so a sample beyond the staircase fails either way, and gets the staircase's end as its figure. The step ceiling is 50 ns (the same decisions as 10 ns on the samples compared), abstol is 1e-14 and rshunt 1e12, and the deck prints nothing when its transient stops early.
     - offset deck
     - the three-frame deck takes about 1.5 core-minutes a sample; its stops at near-balanced decisions are not removed (doc/failures.md), and offset_calibrated stands on the pending list
   * - P7
     - At ff, 1.3 V, 70 C the comparator's late decisions in a conversion do not follow its input: in the photodiode deck's 1 nA frame it kept the bit with the top plate 3.2, 4.7 and 5.4 mV above VCM and dropped it at 6.2 mV, so 0.2 V read 263. The first stage did see the sign (DIP fell about 4 ns before DIN out of about 40 ns), so the second stage decided against it. The same decisions moved with the simulator's step control (fast first code 513 with a 100 ns step ceiling, 510 with 5 ns). The trim deck at fast, with no mismatch, finds the untrimmed trip at -5.8 mV and a trim step of 1.95 mV (0.84 mV at slow), so the comparator's own balance moves far at this corner.
     - serious (photodiode rows at fast)
     - none yet. The second stage must take the first stage's lead before both outputs have fallen; candidates are a stronger latch feed at the fast corner or a first-stage tail that tracks it, with a resolve case that checks the sign of small inputs at fast
     - photodiode deck at fast; resolve deck
     - open, on the pending list
