# Design failures

Each failure met while designing, with its cause and the fix that went in.

## Floating top plate drifted 65 uV/us in simulation
The top plate VX, held floating after the top switch opened, fell by about 65 uV each microsecond at typical with every driver static (a 1.1 mV error over a conversion). Ideal capacitors in place of the kit's cap_cmim showed no drift, and the current through the top switch was a few pA. The cause is ngspice's gmin of 1e-12 S, which the simulator places across each of the 1024 MIM units and which leaks the floating node by about 0.4 nA. The sign-off configuration sets `gmin=1e-15` in its spice options, after which the same hold drifted by the top switch's own leakage only (+12 uV/us at typical).

## Parameter names clashed with the kit's model
A bench with `.param ln=... lp=... wn=... wp=...` stopped with "Undefined parameter [l]" inside the sg13_lv model cards, because the model expressions use these names. Bench parameters now carry a prefix.

## Two Icarus models in one ngspice run
The photodiode bench first modelled its column multiplexer as a second Verilog module under d_cosim. ngspice's ivlng runs one Icarus simulation per process, and the second instance reported "This VVP simulation has already run and can not be reused". The column counter is now a ripple counter of XSPICE toggle flip-flops.

## Controller counted every clock edge twice
With an adc_bridge of in_low = 0.3 V and in_high = 0.9 V, the bridge gives an unknown level between the thresholds, and Icarus took 0 to x and x to 1 as two rising edges, so the top switch opened after 17 clocks instead of 34. Every bridge into the controller now has equal thresholds at half of VDDD.

## A 34-bit port hung the co-simulation
ivlng carries at most 32 bits in one port, and ngspice hung at the first output change of a 34-bit vector. The d_cosim wrapper declares the code (10 bits) as a port of its own ahead of the other 24 outputs, which d_cosim then reads as one vector.

## Comparator decisions set by the solver
Early comparator runs gave decisions that moved with the simulator's time step. The comparator benches run with `method=gear` and a step ceiling of 1 ns or less through the decision, and the sign-off options carry `method=gear` for every bench. That was not enough at the fast corner (see Wrong late decisions at the fast corner): the options are now `method=trap` with reltol 1e-5, and the decks of the comparator alone keep `method=gear` with trtol=1 in their own options.

## Latch mismatch at 70 C outweighed the first stage
With the latch's always-on feed device (M10) at a quarter of its present current, the latch's own mismatch, referred to the input at 70 C, outweighed the first stage's. M10 is now 0.3 um by 2 um, about 2.4 uA at ss 0 C.

## The NOR latch sat at its metastable point
At the start of a transient the NOR set-reset output latch can start at its balanced point at half supply, so the controller reads neither level. Every bench that holds the comparator has `.nodeset v(out)=0`, which the latch leaves at its first decision.

## Output hysteresis from the latch's load
A NOR input hung directly on the latch node loaded it by the state of OUT and gave the comparator hysteresis. Buffers now sit between the second stage and the NOR latch, matched on both sides.

## Decisions that started from different states
The tail node kept a part of the previous decision into the next one. The tail is now reset to VDDA while precharging (M9), so that every decision starts from the same state.

## One analysis a process under ivlng
The offset deck was meant to run .noise on its own comparator before the transient, so that its injected noise would follow the corner. A deck that holds a d_cosim instance runs one analysis per process: the Icarus model can't be started twice. The deck then injected a constant 125 uV rms a decision, the highest of the noise bench's estimates over the corners (98 to 121 uV) rounded up. The offset bench has since become a command bench whose first ngspice process runs .noise on the same comparator, corner and sample, and whose second injects that figure (design review P2).

## Time step too small in long transients
The por deck's 1 ms ramp at fast 70 C stopped with "timestep too small" at the detector's trip, where the Schmitt output snaps. The deck had `trtol=1`; with the default truncation tolerance it ran to its end at every corner and temperature. In the offset deck one sample of 30 at slow 0 C stopped the same way 56 us in, during a decision; its control script went on, every later `meas` kept its old value, and it printed a trim code and an offset read from stale numbers. The deck now sets `abstol=1e-14` and prints no figure unless the transient reached its end. With that, two of 60 samples at slow 0 C still stopped in a sign-off run, at 48 us and 85 us, at decisions near balance. With `rshunt=1e12` in the offset deck both ran to their ends (+0.2 mV and -0.1 mV), and of six samples rerun with it that had run without it, five gave the same trim code and offset and one ended a trim step away (+0.4 mV before, -0.4 mV after), a calibration decision within noise of its threshold. In the next sign-off run two other samples at slow 0 C (14 and 19) stopped the same way, so the option moved the failures and did not remove them. Under trapezoidal integration with reltol 1e-5, the settings that cured the fast corner's decisions, every one of the 60 samples runs to its end at 0 C and at 70 C, and the offset bench starts its transient from rest (uic). The whole-converter decks cannot take the option: it would put 1 pS on VX for each of the 1024 MIM units (see the first entry).

## Release taken at a spurious crossing
The startup bench took the first rising crossing of RST_N over half of VDDA as the release, and on the fast 100 us ramp found one at 0.135 V, where both are near zero. It now takes the last release before the first valid code.

## Calibration noise changed in the middle of a decision
The offset deck's seeded noise source changed its value 250 ns after each clock edge, which is inside the comparator's evaluation (CLKC high from the falling edge of CLK), while its comment said it changed during precharge. Its delay is now 750 ns, so each value is held from one precharge to the next and each decision sees one draw.

## Wrong late decisions at the fast corner
At ff, 1.3 V, 70 C the photodiode deck read the 1 nA pixel (0.2 V) as 263. Its waveforms show the top plate 3.2, 4.7 and 5.4 mV above VCM at three late decisions that kept their bits, while a decision at 6.2 mV dropped its bit; the first stage's DIP fell about 4 ns ahead of DIN in each of them, so the second stage and output latch decided against the first stage. The same decisions moved with the simulator's step ceiling. The cause was the solver: ngspice limits its truncation error to reltol times the larger of a node's charge and chgtol (10 fC), which under reltol 1e-4 is too loose for latch nodes that hold a few fC. Replayed on the comparator alone, a tighter chgtol alone removed the wrong decisions. The sign-off options are now reltol 1e-5 for every bench, with trapezoidal integration wherever a deck does not set gear itself; the deck then reads 255 and 511 at fast, the same with reltol 1e-6 and a quarter of the step ceiling (doc/design_review.rst, R19 and the convergence ladder).

## A new frame timing stopped the photodiode deck
Moving the converter's power-up from 130 us to 122 us in the photodiode deck, with a column that skipped the parked frame, made the typical and slow runs stop with "timestep too small" at a comparator decision, although nothing in the circuit changed. With `abstol=1e-14` the typical and fast runs reached their ends, but the slow run had used 36 CPU-minutes and not finished when it was stopped. The deck went back to a power-up at 130 us with the parked frame, which ran to its end at all three corners without the option, and later moved to 135 us; the trim, resolve, noise and model-trim decks keep `abstol=1e-14`, and the offset deck, which had it then, now sets only its integration, reltol and gmin.

## Trim range lost to the drawn array's wiring
The first cut's trim range at slow was +26.2 mV with 3 fF estimated on DIP and DIN. With the 12 fF more that a drawn array adds, the range at slow 0 C fell to +21.2 mV (trim deck at slow, schematic with 15 fF on DIP and DIN), below the +-25 mV of the specification. The trim unit was lengthened from 0.315 um to 0.48 um: +29.3 mV at slow 0 C, with a step of 1.12 mV at slow 70 C.

## Trim lines bridged over every unit in metal1
The first drawing of the trim arrays bridged each unit's source and drain in metal1 over the gates, 0.18 to 0.21 um from the gate contacts' metal, and DIP came out at 30 fF, twice the estimate. Sources and drains now join on metal2 strips through vias, and DIP and DIN extract at 17.3 fF.

## Extraction simulated with the models' own parasitics on top
The first merged extraction of the comparator kept the models' pre-layout overlap and fringe capacitance in addition to the extracted wiring, so the trim range came out 1 mV low and the resolve time 9% long against signoff's own extraction. The project's netlist now sets the kit's post-layout switch (pre_layout=0) on every device, and a test of layout/netlist.py covers it.

## Open trim source in the drawn array
LVS found a bit-2 source on the DIP side of the mixed column left floating, because its join to the column's strip was not drawn. The join is drawn.

## Trim-sides fault left the row without a value
Once the comparator had its layout key, a trim-sides swap drawn in the layout script alone gave an extraction that no longer matched the schematic, and signoff refused to simulate it, so the fault row had no value. The planted fault now exchanges the arrays in the schematic and in the layout script together, so LVS still matches and the simulated extraction carries the swap. A slip in the layout alone is left to LVS, which the input-pair fault covers.

## Power-on reset runs stopped at crossed corners
At fs, 1.3 V and at ff with slow passives, two power-on reset runs at 0 C (1 ms and 100 us ramps) stopped with "timestep too small" on the supply node where the Schmitt output snaps, under reltol 1e-4 with gear. Both ran to their ends at reltol 1e-5 (release 0.901 V and 0.875 V), which the sign-off options now use.

## Decision spread read 0.755 at slow 0 C
The offset bench's first check of R8 took two inputs 0.75 sigma either side of a trip known to 0.1 mV and counted the decisions that flipped. At slow 0 C the trip lay 58 uV below the assumed one, so the upper input sat 1.43 sigma above the trip, flipped once in 40 decisions, and the ratio read 0.755 although no decision disagreed with one threshold. The bench now centres the inputs one .noise sigma either side of the trip that the controller's own search found to 10 uV, and lets the controller search the noise draw that flips the decision at each; the ratio reads 1.00 at 0 C and 70 C.

## The latch fired after the first stage had converged at fast
With the trim unit at 0.48 um, all four mismatch samples of the trim deck at ff, 1.3 V, 70 C could not be trimmed. Their waveforms show DIP and DIN both falling to within 0.08 to 0.13 mV of each other before the latch's feed devices (XM16, XM17, 0.5 um long) had let the latch start, so the second stage saw almost none of the first stage's lead. The feed devices are now 0.13 um long: the same four samples trim, with ranges of +49.7 to +51.8 and -40.9 to -46.0 mV.

## Operating point failed at reltol 1e-5
The replay deck's operating point failed at slow under reltol 1e-5, with the NOR output latch and the floating top plate both free. The deck now starts from rest with the latch low (`.ic v(out)=0` and `uic`), as the offset bench does.

## Power-on reset released late on fast ramps at slow, cold corners
At the crossed corners the reset released at 1.068 V at sf, 1.3 V, 0 C and at 1.225 V at ss, 1.3 V, 0 C on a 10 us ramp, against at most 1.0 V; the trip on a 1 ms ramp is 0.90 V at both. The result is the same under reltol 1e-4, 1e-5 and 1e-6 with a quarter of the step ceiling, with gear and with trap. The waveforms show DET peaking near 0.7 V as the supply passes the trip and then falling at about 0.02 V/us at ss, 1.3 V, 0 C on the 100 us ramp: the detector's difference current near its trip is a fraction of a nA into about 8 fF, half of which is the coupling capacitor XM23. At sf, 0 C the same detector also lets RST_N pulse high for about 0.4 us near 0.61 V, before the mirror's pull-up on DET has any current. Two changes were tried at sf, 1.3 V, 0 C on the 10 us ramp. Without XM23 the release came at 1.005 V, but RST_N stayed high from 0.60 V to 0.88 V. With every detector and mirror device doubled (the two stacks, XM18, XM19, XM31 and the PMOS mirrors) the release came at 1.190 V: the larger gates on the ladder's taps T1 and T2 lag a fast ramp. A third change left the reference mirrors and the taps' loads alone and made DET's own devices four times wider (both stacks, the pull-up XM22 and the reset-time pull-up XM34 and XM35, with XM30), so that DET's current grows and its capacitance does not. It moved the trip instead of the delay: on the 1 ms ramp the trip rose to 1.076 V at ss, 0 C, and on the 10 us ramp RST_N released at 0.60 to 0.74 V at sf, ss and tt, 0 C, before the detector had settled (por netlist run alone at the 24 locked and crossed cases of the 10 us ramp, 2026-12-20). Scaling every detector device including the mirrors by four gave trips up to 1.035 V and repeated pulses on RST_N. The delay and the trip are set by the same nA currents, so the detector needs a new topology rather than new sizes. Not fixed; the case is kept in sweeps/crossed.toml (ss_1v3_cold) and stands on the pending list.

## The core's operating point failed at slow
A first parameter deck read the bit weights from .ac analyses of the core, one driver pattern a run. Every operating point of the core fell back to gmin stepping, about 350 Newton iterations at tt (1.2 s each at 3.4 ms an iteration), and at slow, 1.0 V and 0 C, it failed gmin stepping and took 4700 iterations of source stepping, 13 s, even with node sets from a converged run of the power-on reset alone. The reset's divider and detector carry pA currents near their trip at that corner, and the reset alone needs the same 4700 iterations. The weights are now read from charge steps of one transient that starts from rest (benches/model_weights.sp).

## Icarus and a case on a string
In Icarus 12, a `case` on a string variable stops with "%cmp/u operand width mismatch" or matches the wrong branch without a message. The model's parameter reader and the conversion testbench compare strings with `==` in an if chain.

## Controller missing from command benches in a clone under capitals
A clean clone at a path with a capital letter ran every offset and agreement deck without its controller: ngspice lowercases the d_cosim model's sim_args, so "Unable to open input file" followed, the XSPICE instance ran with no inputs or outputs, and ngspice exited normally. The agreement bench found no code and failed, and the offset runs had no comparator clock. Decks that signoff runs were not touched, because signoff links the program into each run folder itself. benches/spicerun.py now does the same for the command benches, and a log that says the controller did not load fails the run.

## The core's transient read the MSB heavy
Read from the whole core's transient, the MSB weighed 0.004 to 0.010 LSB more, against the other bits, than the same units read from the cdac alone, and the linearity bench's worst DNL, at code 511, was up to 0.020 LSB larger (0.410 against 0.391 LSB at tt, seed 18). The weights deck reads each bit as the top plate's rise from about 0.36 V with that bit's plate alone high, 0.39 V for the MSB, and the comparator's input capacitance changes over that swing. A copy of the core without the comparator read the MSB within 0.0005 LSB of the array. A conversion decides with VX at the comparator's trip, where the charge on its input is the same at every decision, so this capacitance does not move the transitions. The linearity bench now reads its weights from an .ac analysis of the cdac alone (doc/model.md).

## Truncation tolerance put back for the whole converter
ngspice cuts trtol from 7 to 1 in any deck that holds XSPICE devices, and `xtrtol=7` in the sign-off options puts it back. On the whole converter it took 0.70 of the time points of the adopted settings, and the replay deck gave the same decisions at every corner (margins within 0.5 uV). In the first set of twelve whole-converter runs under it, though, the agreement runs at tt and slow and the startup run at tt on the 100 us ramp stopped with "timestep too small" in a comparator evaluation, with CLKC ringing from step to step as trapezoidal integration does on a stiff node. With `xmu=0.45`, which damps that ringing, the agreement runs completed with the adopted settings' codes, but the startup run at slow on the 100 us ramp stopped the same way at a trim decision 0.05 mV from balance. The option was withdrawn: the adopted settings keep ngspice's trtol of 1 wherever an XSPICE device is present.

## Noise estimate taken from a copy of the first stage
The noise deck held a hand-written pair (w=4u ng=2) with its own tail switch at mid-evaluation, so the figure that sizes the offset bench's noise and the model's did not come from the drawn comparator. The deck now holds the extracted comparator's own DIP and DIN at the mid-evaluation voltage through sense sources, with the clock high, and refers their differential current noise to INP. The pair and tail are the copy's sizes, so the figure moved by 0.5%, the trim drivers' noise coupled through the bank's MOS capacitors above 30 MHz.

## Decision spread was 1 by construction
The offset bench injected its noise as an ideal source in series with INP, so the two draws that flip the decision at inputs one sigma either side of the trip always lay exactly one input step apart, and offset_decision_spread read 1.00 whatever the .noise figure. The noise now enters as a differential current between DIP and DIN, sized by the transconductance that the .noise run refers with, so the row compares that referral with what a decision sees. It reads 1.06 to 1.08 at slow, and 2.13 on a copy whose injected current is doubled (planted fault offset_noise_gain).

## Offset deck stopped at its first time point at fast
Sample 2 at ff, 1.3 V, 70 C stopped with "Timestep too small; initial timepoint" in every run, because the supplies stepped to 1.3 V at time zero on a circuit started from rest (uic). The deck's supplies now rise in 200 ns. The nine other samples at fast and the slow samples that were rerun gave the same trim codes and offsets as before.

## Top plate drained by the input pair's gate current at fast
At ff, 1.3 V, 70 C the converter read one code high at 0.2 V and 0.4 V and two codes high at 0 V. The input pair's gate current in evaluation is 385 pA at VX = VCM and 4.5 nA at VX = VCM + 0.4 V, and it flows from the floating top plate while the pair's channel sits at VSS, from the end of each decision to the end of the evaluation. The calibration loses 0.14 mV of VX by its last decision, a conversion 0.33 to 0.57 mV by its last decisions, most at 0 V, where the first trials lift VX by 389 and 194 mV. With the 1.40 mV trim step at fast the rounding leaves up to 0.70 mV, so the converter stays within 1 LSB only if the leakage share falls below about 0.08 mV. Not fixed: it needs a change of the drawn comparator (doc/design_review.rst, R25).

## Trim deck's trips moved by the input pair's gate current
The trim and model-trim decks set the top plate through 1 Gohm, and the input pair's gate current in precharge moved it from the intended level, by 3.95 mV at ff, 1.3 V, 70 C (0.38 mV at tt, 0.02 to 0.04 mV at slow). At fast the untrimmed trip read -4.28 mV and the ranges +50.3/-44.0 mV, and the model's offset at fast was 4 mV off, so its trim search ended on code 29. Each trip is now the differential applied in the two trials that close its window, read from the operating point of each trial: at fast the untrimmed trip reads -0.32 mV and the ranges +45.4/-47.2 mV, at slow the figures moved by 0.02 mV (single runs of the trim bench, 2026-12-21).

## Power-on reset released early after a power-down
A supply that fell from its corner's value to 0 V in 10 us, stayed off for 200 us and ramped again released the reset at 0.631 V (10 us ramp) and 0.462 V (100 us ramp) at ss, 1.0 V, 0 C, and one run at tt, 0 C stopped with "timestep too small" as RST_N rose early. The bench had only ramped the supply from a discharged circuit. The fall left the reset's nodes away from where a discharged start has them: the MOS capacitor XM23 (gate on DET, channel and well on VDDA) pulled DET to -0.18 V, still -0.08 V 200 us later, and N1 (+0.1 to +0.2 V), MIRF (+0.27 V) and the ladder's taps (T1 +0.015 V) kept part of their charge. On the next ramp DET started below the inverter's threshold, N1 rose with the supply and the delay's pull-down released RST_N. Attempts, each on the por netlist alone at the cases of the new row and the 10 us and 1 ms discharged ramps:
- XM23's far plate on N2 instead of VDDA: DET no longer went below VSS, but N2 follows the first 0.4 V of a ramp too slowly to lift DET, and a discharged start at tt, 0 C released at 0.559 V.
- XM23 with gate and channel on DET and its well on VDDA: its capacitance to VDDA is 1.2 fF with DET low against 6.1 fF before, and 1.4 to 1.6 fF (against 1.7) while DET follows the supply up. DET fell only to -0.14 V, and the restart still released at 0.627 V and 0.459 V. Kept.
- A PMOS from VSS to DET gated by DLY, which a fall drags below VSS: the 10 us restart held (1.000 V), the 100 us one did not (0.439 V, N1 and DLY still charged), and it closes a loop from DET through N1 and DLY that latched the released state from the start of a 1 ms ramp at sf, 70 C. A second PMOS from N1 to VDDA gated by DLY made the 100 us restart hold (0.993 V) and latched the released state at tt and ff, 70 C.
- The same with XM23 twice the area: the restarts held, and a discharged start at tt, 0 C on 10 us released at 1.001 V.
- A collapse clear (kept): HOLD keeps a charge from VDDA through a diode, CLR is driven from HOLD once VDDA has fallen a threshold below it, and CLR returns DET, MIRF, T1 and T2 to VDDA and N1 and RST_N to VSS, then fades through a diode to VSS within microseconds. Without the MIRF and tap clears the restart at tt, 0 C released at 1.010 V, because MIRF's charge held off the copy's pull-up and the taps' charge raised the mirror's current. The clears to VDDA sit with a negative gate-source voltage in operation, so they draw no current from the detector's pA nodes; clears on T1 and T2 to VSS raised the trip at ff, 70 C to 0.969 V.
With the two kept changes the por deck's trip copy at tt, 0 C stopped with "timestep too small" at its decision under the default chgtol of 10 fC; with chgtol at 0.1 fC, which the por deck now sets, every run of the bench completes, and eight of its runs gave the same releases within 0.3 mV under reltol 1e-6 with a quarter of the step ceiling. XM23 in its new orientation at 0.7 x 0.7 um let RST_N rise to 0.6 V before the release at sf, 1.0 V, 0 C on the 10 us ramp (make crossed-por), so it is 0.9 x 0.9 um. Result: por_release_after_power_down, por_release and por_release_each_temperature 0.865 to 1.000 V at every corner and temperature, por_trip_budget 0.865 to 0.922 V (signoff sim of the por bench at every corner, 2026-12-21 23:35). At every crossing (make crossed-por, 2026-12-21 23:45) RST_N stays below 0.1 V while the supply is below 0.6 V, and the late release at ss, 1.3 V, 0 C on a 10 us ramp moved from 1.225 V to 1.212 V.
