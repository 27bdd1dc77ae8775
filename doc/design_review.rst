=============
Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan
and the locked limits. They worked concrete cases by hand from the kit's model cards and found
the DR rows below. A second reading added EN-1, a review of the first cut on transistors added
the RV rows, of which RV-9 to RV-14 come from a review of the drawn core, and the model's own
case is MD-1. Each row gives the failing case, its severity, the fix, and the test or run that
now covers it. "None" in the fix column means that the case is shown by the named run but not
mended. Figures are from the clean-clone CI run of a7b633b (CI job .ci/run in a fresh clone
with an empty HOME on 8 cores, 2026-12-26), with both arrays extracted and every other block on
its schematic, or from the crossing runs and the runs outside CI that the rows name. In that run
the rows of the specification are judged untrimmed, at the middle code.

1 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - ngspice multiplies every VBE by 1 + TNF·ΔT. A plan without TNF keeps a slope of
       TNF·VREF, near 150 ppm/C at tt.
     - First-order condition with TNF. a2 = -0.6, VREF near 0.40 V, density ratio near 770.
     - dev_vbe bench at every corner, the derivation note, drift bench at every corner.
   * - DR-2
     - serious
     - BJT2 leaks 85 pA to the substrate at 125 C. At 1.6 nA per emitter that is 5% of IC2
       and 14 to 16 ppm/C at the hot end.
     - BJT2 runs at 18.2 nA per emitter, so the leakage is 0.47% of IC2.
     - dev_leak bench at every corner, drift bench at the fast corner.
   * - DR-3
     - serious
     - The amp_vbe2 loop has two integrators and the zero of gm(BJT2) against C2. Crossing at
       1.2 times that zero at slow leaves 40 degrees.
     - 1 pF cap_cmim on C2 and a crossing near 6 MHz, five times the zero at slow.
     - stability bench (pm_vbe2) at every corner, wake bench at slow.
   * - DR-4
     - serious
     - PTAT-derived currents at slow and -40 C are 0.7 times typical, so a 15 us typical wake
       grows past the limit.
     - Wake budget set at the slow corner. Its premise that slow and cold gives the longest
       wake does not hold (RV-12): slow_hot wakes later.
     - wake bench at every corner, slow_hot among them, which also times E1 and B2 into their
       1% bands. At slow_hot E1 settles in 11.2 us, B2 in 12.4 us and VREF in 13.0 us, and at
       slow in 9.3, 10.8 and 12.0 us (datasheet, section 5).
   * - DR-5
     - serious
     - VREF overshoots toward VBE1 while B2 is low. A measure that takes the first entry into
       the 1% band reports far too short a wake.
     - t_wake is the last exit from the 1% band around the settled value.
     - tests/test_measure.py runs the wake measure on a known overshooting waveform, with the
       edges in both orders.
   * - DR-6
     - serious
     - wcs HBTs against bcs resistors add to about 37 ppm/C, and with allowances to 47 to
       51 ppm/C.
     - Drift budget corrected, leakage below 0.5%.
     - Crossing runs outside CI, recorded in *Crossing corners* (``make crossings``). The two
       HBT/resistor crossings give 31.6 and 32.0 ppm/C after centring (RV-2, RV-3).
   * - DR-7
     - serious
     - Every npn13G2 instance gets its own 10% area draw. A single QY gives about 3 mV of
       spread and a drift slope that the corner runs cannot see.
     - QY split into two instances, QZ and BJT2 one instance per emitter.
     - vref27 bench with 40 mismatch samples (spread row), the untrimmed run of the trim
       search with 16 samples at tt and 16 at the crossing (drift_mismatch rows, RV-1, RV-10),
       and the model bench's 2000 draws at every corner. At tt the model gives a spread of
       0.62% against 0.57% from the extracted core, and a drift mean and sigma of 15.1 and
       10.9 ppm/C against 16.5 and 11.6 over the 16 samples (datasheet, section 7).
   * - DR-8
     - minor
     - 50 dB PSRR is 3.16 mV/V at VREF, not 1.4 mV/V.
     - PSRR is 20·log10(ΔVDD/ΔVREF).
     - psrr bench at every corner.
   * - DR-9
     - minor
     - QY heats itself by 0.10 to 0.16 K and lowers VREF by up to 0.2 mV.
     - Self-heating measured on its own device bench and carried by the model, which fits
       the thermal resistance of QY from self-heated copies in its device sweep.
     - dev_rppd bench and the model row at every corner. The model puts the heating at 62
       to 98 mK and -0.10 to -0.12 mV at 27 C, and meets the transistors within 0.059 mV.
   * - DR-10
     - minor
     - Gate noise of the PTAT mirror reaches VREF with a gain near 1, not 0.24.
     - Noise budget corrected.
     - noise bench at tt and slow, at -40 and 125 C.
   * - DR-11
     - minor
     - BJT2 runs from 0.7 V down to 0.36 V, outside the card's fitted VBE range.
     - Stated beside every drift figure.
     - *Derivation of a2, the density ratio and VREF*, section 6, and the datasheet,
       section 6.
   * - EN-1
     - serious
     - After a 10 us EN-low pulse at -40 C, E1 still holds about 0.60 V. A start-up that
       judges the core by E1 can see a running core and give no kick.
     - Power-down pulls E1 and BZ to VSS, and the start-up senses the mirror current.
     - wake bench at every corner with EN low for 1 us and for 10 us, reporting the longest
       wake, and the rows wake_after_1us_low and wake_after_10us_low.
   * - RV-1
     - serious
     - Drift over mismatch at tt: the area draw of each npn13G2 instance gives a slope of its
       own that no corner row sees. The first cut gave sigma 11.0 and worst 48.1 ppm/C over
       21 samples.
     - QY raised to three instances at 14 uA each (Idd 67.3 uA at tt). Two other trades
       were recorded and rejected (*Derivation of a2, the density ratio and VREF*, section 9).
     - drift_mismatch and drift_mismatch_sigma rows, 16 samples at tt and 16 at the crossing
       on the extracted core, untrimmed at the middle code. At tt every sample is within
       50 ppm/C (worst 44.0) but the sigma is 11.6 ppm/C. Both rows are unmet at the crossing
       (RV-10) and listed in signoff/pending.
   * - RV-2
     - serious
     - Drift at the crossings: bcs HBTs with wcs resistors gave 38.1 ppm/C.
     - R5 from 21 to 22 units (RV-3).
     - Crossing runs outside CI, recorded in *Crossing corners*.
   * - RV-3
     - minor
     - VREF(T) is a tilt of -4.1 uV/K at tt, off centre between the two crossings.
     - R5 = 22 units gives -1.7 uV/K at tt and crossings of 31.6 and 32.0 ppm/C.
     - drift bench at every corner, and the derivation's section 8.
   * - RV-4
     - minor
     - On wake VREF overshoots to about 0.57 V before settling. C2's charge by I2 is the slow
       stretch.
     - None. The overshoot ends before the slow stretch and stays inside the wake limit. The
       datasheet shows the wake curve with E1 and B2 and gives the stage times.
     - wake bench at every corner, with the stage times t_stage_e1_us and t_stage_b2_us.
   * - RV-5
     - serious
     - A brown-out while enabled and a fast supply ramp were never simulated.
     - Two rows of the project's own on a short bench.
     - supply bench at every corner (supply_ramp_recovery, supply_dip_recovery).
   * - RV-6
     - checked
     - VREF from transients at fixed temperature against the .dc sweep.
     - None needed.
     - drift_sweep rows, now part of every drift run (RV-7).
   * - RV-7
     - serious
     - The drift sweep is not sound under mismatch: points alternate between two solutions,
       and some samples find no operating point.
     - Two sweeps from 25 C at abstol=1e-14, and every npn13G2 with its thermal node.
       *Drift sweep under mismatch* and *Floating thermal nodes* in doc/failures name the
       samples that failed.
     - drift_sweep, drift_smooth and their mismatch rows at every corner and in the 16
       samples a corner of the trim search.
       tests/test_measure.py holds a synthetic alternating sweep, not a recorded one.
   * - RV-8
     - minor
     - About 0.6 us after EN rises, the start-up's kick pulled E1 to -0.58 V for about 20 ns
       at slow, so QY's collector-substrate junction conducted briefly.
     - Mended under RV-13.
     - wake bench at every corner, row e1_low (RV-13).
   * - RV-9
     - serious
     - QY's emitters returned 14 uA each through one Via1 and a shared 0.3 um Metal1 track to
       the tie ring, 0.2 to 0.4 mV in series with VBE1, and BJT2's emitters and RPTAT's foot
       shared the same ground. signoff's extraction gives an npn13G2's wiring no resistance,
       so no run saw the drops.
     - Every signal return on a port of its own (VSSQY, VSSQ2, VSSPT, VSSR2, VSSR5), QY's on a
       Metal2 belt and straps with no via, all joined at one star point on VSS in the top
       level through their drawn and estimated resistances. VSSQY is 0.27 Ohm drawn and
       0.58 Ohm to the star point.
     - layout/draw_core.py prints each return's resistance. Drift runs at tt and at
       hbt_bcs_res_wcs with those resistances and with ten times them (*Derivation of a2,
       the density ratio and VREF*, section 10): the estimated returns move VREF by 0.03 mV
       and the drift by less than 0.2 ppm/C. The missing wire resistance of the npn13G2
       stays in signoff/pending as a tool row.
   * - RV-10
     - serious
     - Drift over mismatch was run at tt only, while the crossing of bcs HBTs with wcs rppd
       tilts the nominal part by 32 ppm/C, so about one part in six of the crossing exceeds
       50 ppm/C.
     - None in the untrimmed circuit, where QY's area draw sets the slope. The rows now run
       at both corners, and the model draws 2000 parts at every corner. The trim of a2
       brings the trimmed part within 10 ppm/C (row trim_drift), but the rows stay judged
       untrimmed.
     - drift_mismatch and drift_mismatch_sigma with 16 samples at tt and 16 at
       hbt_bcs_res_wcs, every sample giving a figure (*Drift operating point under
       mismatch* and *Simulation time of the trim tree* in doc/failures), and the model
       bench's yield at every corner (datasheet, sections 4 and 7). At the crossing the
       worst sample is 60.3 ppm/C, 2 of 16 exceed 50 ppm/C and the sigma is 17.1 ppm/C. The
       model puts 15% of parts there above 50 ppm/C. Both rows stay unmet stretch rows,
       listed in signoff/pending with their figures. After the two-temperature trim every
       one of the 32 samples is within 4.9 ppm/C.
   * - RV-11
     - serious
     - The noise and PSRR benches read only AC vectors, so a core that never started would
       pass both rows, and the supply-current measure passed a reversed source.
     - noise, psrr and stability run an operating point first and print VREF and the supply
       current beside their figures. Their measures fail when VREF lies outside 0.25 to
       0.60 V or the current has the wrong sign, and the iq measure fails a reversed source.
     - tests/test_measure.py: dead operating points at several VREF values, wrong-sign and
       zero currents, garbled operating-point tables, and the real noise and psrr decks run
       on a divider in place of the core, started and dead.
   * - RV-12
     - serious
     - The longest wake was not at a sign-off corner: slow_hot (ss, wcs, 3.0 V, 125 C) woke
       in 13.8 us against 11.7 us at slow, while the datasheet promised 12 us.
     - slow_hot is a corner of the main configuration. DR-4's premise that slow and cold
       gives the longest wake no longer holds, and the datasheet and README give the wake at
       every corner.
     - every row at slow_hot in the sign-off. The wake there is 13.0 us, the longest of the
       five corners.
   * - RV-13
     - minor
     - The kick's turn-on of the 24 mirror devices drew their channel charge out of E1 and
       pulled it to -0.58 V, forward-biasing QY's collector-substrate junction.
     - A 0.1 pF cap_cmim from the kick line KB puts the charge into E1 as the kick starts,
       and the power-down switches of the ptat_core and amp_sum tails are longer, so no EN
       edge drags E1 down. Two DC lifts into E1 were tried first and broke operating points
       (*Start-up kick below ground* in doc/failures).
     - wake bench at every corner prints the lowest E1 after each EN edge, and the row
       e1_low holds it at -100 mV or above. The lowest is -21 mV, at fast.
   * - RV-14
     - minor
     - res_array ran on its schematic in the main sign-off. Its extraction leaves every rppd
       film as a floating node held by 1e15 Ohm (111 films then, 243 since the trim
       segment), which slowed a drift run from 66 s to 9 min 20 s.
     - layout/film_caps.py, run by make layout, moves each film's capacitance onto its unit's
       terminals and drops the holds, and the main configuration simulates that netlist
       through the extracted key. The body capacitance is counted twice, which costs the
       amp_sum loop about 6 deg (*Floating rppd films in the extracted res_array*).
     - every row of the main configuration on both arrays extracted, and
       tests/test_film_caps.py on a small hand-written extraction.
   * - MD-1
     - serious
     - The model must meet the transistors within 0.5 mV from -40 to 125 C at every corner,
       on the same netlists as the sign-off.
     - VBE equation with the card's depletion charge over VER, fitted for each role around
       its own currents (QY, QZ, BJT2), with finite beta, self-heating and leakage. Offsets,
       mirror ratios and resistor ratios come from block sweeps at the same corner.
     - model row at every corner: 0.040 to 0.059 mV on the extracted core. The RPTAT fault
       (one unit short) moves it to 7.7 to 7.8 mV and is caught.

2 Review of the trim plan
=========================

The plan for the trim of a2 was reviewed in the same way before it was built, and the TR rows
below are its findings. TR-1 and TR-5 concern the trim register and its level shifters, which
are built now: the code enters through a serial port on VDDD and is held on VDD. The testbenches
of the analog core drive its seven code lines through 10 kOhm each. Figures are from the
clean-clone CI run of a7b633b, or from the runs that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - TR-1
     - serious
     - With VDDD absent or ramping after VDD, each level shifter keeps the state its latch
       powered up in. A wrong MSB alone moves the tap 64 steps, and the end codes tilt the
       part by about 200 ppm/C.
     - The code is held on VDD in seven level-shifting latches (cells/level_up.sp and
       level_up_set.sp), which power up at the middle code whatever VDDD does: capacitors and
       a pair of off devices on each latch set bit 6 and clear the rest, with no bias current.
       They are written only while EN is low, and a latch whose VDDD is absent holds. The
       shadow register's own power-on reset comes from a level detector on VDDD
       (cells/por_vddd.sp, release at 0.58 to 0.97 V).
     - Row powerup_middle at every corner (VDD ramp of 10 us with EN high, VDDD at 0 V and
       10 us late, against a core at the middle code), the startup bench with VDDD at 0 V,
       and the hold latch's own runs over 10 ms and 100 ms ramps and mismatch
       (benches/trim_hold/RESULTS.rst). Datasheet section 11.
   * - TR-2
     - serious
     - A trim search of 40 samples at every corner on transistors costs more CPU time than
       CI has.
     - The model trims 2000 draws at every corner. On transistors CI trims 16 samples at tt
       and at the crossing, whose untrimmed runs also carry the drift rows over mismatch, and
       make trim runs 40 samples at every corner outside CI.
     - Rows trim_drift and trim_code_margin (every one of the 32 samples within 4.9 ppm/C
       after trim, codes 49 to 82), the model bench's trim figures and CI's wall time.
       make trim at a7b633b (doc/trim.rst): all 200 parts at the five corners within 5.8
       ppm/C after trim, codes 44 to 82.
   * - TR-3
     - minor
     - The knob's slope over value is steeper than the errors', so a code that restores VREF
       at 27 C over-corrects by 14%, and a one-temperature trim reads the amplifier offsets
       as tilt.
     - The code is computed from the model's shapes (model/trim.py). Three attempts in the
       model (*Derivation of a2, the density ratio and VREF*, section 11) chose a second trim
       temperature, 125 C.
     - Model bench at every corner (trim1 and trim2 figures) beside the trim bench's rows.
   * - TR-4
     - minor
     - 6 bits fall short of the range, and at the end codes the weight of VBE1 and with it
       amp_sum's noise gain move by up to a tenth.
     - 7 bits. The noise row is judged at both end codes as well.
     - Row noise_trim (slow, 125 C, codes 0 and 127): 208.9 nV/rtHz at code 127. Row
       trim_range at every corner: at least 142.5 ppm/C on either side, at slow.
   * - TR-5
     - minor
     - A code change while enabled passes through far taps for the shifters' skew and steps
       amp_sum's input by up to 17 mV.
     - The register loads its shadow register only while EN_D is low, and the VDD-side latches
       are written only while EN is low, so a write while enabled moves nothing.
     - Row hold_tld at every corner: code 82 shifted in and TLD pulsed with EN high. The logic
       bench's checks of TLD with EN_D high, and its planted fault. Datasheet section 11.
   * - TR-6
     - minor
     - The kit's rppd model carries its body capacitance, so the film capacitance moved onto
       the terminals counts it twice.
     - Kept, because signoff's extracted key needs half of Magic's capacitance. It is
       pessimistic for phase margin and wake.
     - Rows pm_sum, pm_sum_trim and wake on the extracted res_array. The amp_sum loop keeps
       65.2 deg at the middle code and 64.1 deg at code 0, both at slow, in the clean-clone run
       of 36bc76f, with the tap wires of RV-18 and 1.0 pF from VBG to X.
   * - TR-7
     - minor
     - The first return estimate put every return through one via and left two of them out
       of the star ground.
     - Each return leaves on its own port and is joined at one star point.
     - layout/draw_core.py's return report and the top-level return resistors.
   * - TR-8
     - serious
     - A segment placed between R3 of 16 and R4 of 24 units with its middle tap at X gives
       k = 1.456 at the middle code, about -30 ppm/C and -3.2 mV from the untrimmed part.
     - R3 of 14 units, R4 of 22 units and a segment of 128 taps of 390.4 Ohm, so the middle
       code gives k = 1.5 exactly.
     - Row ratio_r4_r3 of res_array.toml at the middle code (within -0.0086% on the
       extracted array), and every untrimmed row of the main configuration at the middle
       code.
   * - TR-9
     - minor
     - Only 2.8 uA of the 70 uA supply row is left at tt for the register side.
     - The trim path draws no static current: the tree's gates are driven by inverters, and
       no switch carries DC current. The VDDD power-on reset lengthens its load and stack once
       released.
     - Rows supply_current at tt and disabled_current at 125 C with the register side in the
       macro, the iq bench counting VDD and VDDD: 67.2 uA, and 21.4 to 71.9 nA, the stretch
       row met (``signoff sim`` at 4e2a665). The latches draw leakage only, the VDDD reset
       19.8 to 60.0 nA.

3 Review of the every-part and trim landings
============================================

Two later reviews read every cell and deck, the measures, the model, the trim path and the
configurations, and ran benches outside CI at the five sign-off corners, at crossings and at
fast MOS and -40 C. Their findings are listed in the following table. Figures are from the
clean-clone CI run of 36bc76f (CI job .ci/run in a fresh clone with an empty HOME on 8 cores,
2026-12-26), or from the runs that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV-15
     - minor
     - benches/dev_leak.sp biases BJT2 from a written-in law and divides its 125 C leakage by
       the 27 C current, so the bjt2_leakage row reads 0.468% at every corner. With the
       circuit's own IC2 at 125 C and wcs rppd the share is about 0.52% by hand, above the
       row's 0.5%.
     - The device bench feeds BJT2 from the corner's own R5 at 0.400 V, divided by 80. It
       gives 0.525% at slow, slow_hot and the crossing, so the row fails there. One attempt
       (a 9:1 mirror) met it but moved the untrimmed drift to 45.0 ppm/C at the crossing and
       was not kept (*BJT2's leakage share at the corner's own current*).
     - Row bjt2_leakage at every corner, open in signoff/pending with its figure.
   * - RV-16
     - minor
     - The plan put the slow stretch of the wake in C2. At slow_hot the kick releases once
       the mirror reaches the start-up's sink current, and the PTAT loop amplifier then slews
       its compensation node, so E1 settles last.
     - The datasheet gives the wake's stages as measured. A faster wake works on the sink
       and that slew, not on C2.
     - Row wake and the wake bench's stage times at slow_hot.
   * - RV-17
     - serious
     - No sign-off corner reached fast MOS at -40 C, where amp_sum's gain-bandwidth is
       highest. The amp_sum loop had 45.4 deg there at the middle code and 44.5 at code 0,
       and 38.6 once the tap wires of RV-18 were added.
     - The capacitor from VBG to X grows from 0.25 to 1.0 pF, which leads the string's pole
       (*Tap wires and the amp_sum loop in the cold*). A larger Miller capacitor was tried
       and fell short.
     - Rows pm_sum_cold and pm_sum_trim_cold on the fast corner at -40 C: 61.0 deg at the
       middle code and 60.3 deg at code 0. pm_sum and pm_sum_trim at every corner: at least
       65.2 and 64.1 deg. doc/crossings.rst, rerun at 61cb14b: at least 60.3 deg at every
       crossing and code that gave a figure; one run stalled in the solver and gave 67.3 deg
       under Sparse (*Solver stalls in the crossing runs of 61cb14b*).
   * - RV-18
     - serious
     - The 128 tap nets, the tree's inner nodes and its code lines carried no wire load, and
       4 fF a tap cost the loop about one degree per fF.
     - The tree is placed beside res_array on paper in cells/gen_trim_tree.py. Each tap net
       gets its longest route at the kit's Metal2 capacitance and at least 4 fF, in
       cells/amber_ref.sp and the stability bench's copy. The inner nodes and code lines get
       theirs in cells/trim_tree.sp. The tree is to be drawn with no longer routes.
     - The stability rows with the loads in place (RV-17). tests/test_cells.py holds the top
       level's tap loads equal to the floorplan's and checks its routes.
   * - TR-10
     - serious
     - The register plan let the code change while EN is high. An RSTN pulse, a VDDD dip or
       VDDD's return could move a trimmed part back to the middle code, about 6 mV and up to
       60 ppm/C.
     - The code that the tree sees is held in the VDD-side latches, written only while EN is
       low. RSTN with EN_D high clears only the chain, the shadow register has a power-on
       reset on VDDD, and a TLD capture with EN high reads the shadow register back on TDO.
     - Rows hold_tld, hold_rstn and hold_vddd_dip (hold bench) and powerup_middle at every
       corner, and the logic bench. Datasheet section 11.
   * - RV-19
     - minor
     - The trim procedure does not say what reads VREF. Its 120 kOhm source resistance
       changes by about 1.6% from 27 to 125 C, so a 1 MOhm meter moves the two-temperature
       difference by 0.77 mV, six code steps (hand arithmetic).
     - The datasheet's trim procedure names a meter of at least 100 MOhm or a buffered
       reading and gives the error.
     - Datasheet section 10.3 (hand arithmetic, not simulated).
   * - RV-20
     - minor
     - CI's runs added up to about 8,300 s of single-thread time, too much for a 2-core
       machine once the register and the drawn blocks come. The R3/R4 fault reran the drift
       bench at 11 points.
     - .ci/run prints the sign-off's CPU time beside its wall time. The R3/R4 fault is aimed
       at the trim range row (five short runs, 144 s), the shortest row that it fails. No
       further cut was found without dropping a sample, corner or row.
     - .ci/run's printed times: 8358 CPU s for the sign-off in the run of 36bc76f, and 11,040 s
       in the run of 7af163b with the trim register's testbenches, which miss the aim. The
       README gives the spans of the runs and the failed attempt (*The sign-off's CPU time*).
   * - TR-11
     - minor
     - The disabled current counted VDD alone. The VDDD reset drew 332 nA, 344 nA in all at fast.
     - Two-state reset (*Static current of the VDDD reset*).
     - iq counts both pins: 71.9 nA at fast.
