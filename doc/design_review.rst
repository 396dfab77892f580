shrike-amp: design review
=========================

The design reviews of shrike-amp found the faults below, each with a failing case that could be
shown. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with what that run showed. "The CI run" is the whole run of
``.ci/run`` (``make test``) on commit 3f31c46: figures of the rows of signoff/shrike.toml and signoff/shrike_cross.toml are on the extracted
reference, core and divider; those of signoff/shrike_margins.toml are on the schematic. Severity is high where a row of the specification or the circuit's function
fails, medium where a margin or a figure's accuracy is lost, and low where only a document or a
procedure is wrong.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - R1
     - The input pair cannot reach the benches' common mode: at ss_cold a pfet_01v8 pair leaves
       the tail M5 under 50 mV at INP 0.4 V.
     - high
     - M1/M2 pfet_01v8_lvt with the n-well on VDD (the plan had it on the tail), NMOS lvt so
       that X follows Vgs6; unity benches at 0.5 V, slew plateaus 0.2 and 0.6 V.
     - Headroom bench (shrike_margins.toml), follower sweep of INP 0.05 to 0.7 V: pair saturated
       from 0.145 V (ff_hot) up to 0.65 V (ss_cold) at worst over the five corners (rows
       input_range_low, input_range_high); loop bench, loop gain at gain 2 with INP 0.15 V at
       least 53.5 dB (row low_end_loop_gain) and the gain-2 output within
       0.061 % of 0.3 V (row low_end_gain_error).
   * - R2
     - The replica stack does not fit at 1.62 V (ss_cold and ss_hot with nfet_01v8).
     - high
     - lvt for M6, M6r, Mz, Mzr; Mz and Mzr in isolated p-wells on their sources; M9 at the
       PMOS sources' low density.
     - Headroom bench: VDD - V(VZ) - Vsd,sat(M9) at least 0.40 V at the five corners and
       0.35 V at the crossings (rows replica_stack and x_replica_stack).
   * - R3
     - Headroom was checked at one corner.
     - medium
     - Every Vds - Vdsat at every corner, from the benches' own levels.
     - Headroom bench: least Vds - Vdsat 0.143 V over the five corners (row headroom).
   * - R4
     - DC gain and M6's saturation at the high-current hot corner.
     - high
     - 80 dB aimed at tt, M6 Vdsat at most 0.25 V at ss_hot.
     - ac bench: 72.71 dB at worst (row dc_gain). The datasheet's gain at OUT 0.3 V with the
       divider as load, from the loop bench's loop gain at INP 0.15 V plus the divider's
       6.0 dB: 60.6 dB at ss_hot and 59.5 dB at ff_hot, under the 66 dB that the row holds at
       OUT 0.5 V. Stated in the datasheet's known limits.
   * - R5
     - A dead circuit passes every row that has only a maximum.
     - high
     - Every bench prints its figure only while the circuit is alive; the extractors raise on
       flat, clipped or non-finite traces.
     - Planted faults ref_off_supply, ref_off_settling and ref_off_offset (reference held off)
       caught; pytest of a flat and a clipped trace passed.
   * - R6
     - The 0.1 % band equals ngspice's default accuracy.
     - medium
     - reltol 1e-5, vntol 1e-7, 0.5 ns steps, the step run again at half the step.
     - Row settle_accuracy: settle_ns moves by 0.024 % at most.
   * - R7
     - The divider fights the input capacitance and the second stage.
     - medium
     - I7 120 uA, R1 + R2 80 kohm.
     - Loop bench at gain 2 with shrike_fb: PM 61.4 deg at worst (row pm_gain2).
   * - R8
     - The zero's target left out C_X and the MIM corner.
     - medium
     - Target 1 + (CL + C_X)/Cc + C_X CL/Cc^2, 2.9 with Cc 2.31 pF on the drawn core; Mz one
       finger under it, R_Z gm6 3.43 (design failures, section 17).
     - Loop bench prints fitted p2, z and p3 at every corner. make baseline on commit
       67e17d2: PM spread 7.37 deg with the replica and 20.85 deg with a fixed gate, both on
       the schematic, 7.35 deg on the extracted core; R_Z gm6 3.18 to 3.57 against 2.29 to
       7.40.
   * - R9
     - Square-law tracking fails out of strong inversion.
     - medium
     - Mzr and M6r at M6's current density.
     - Rows rz_tracking and x_rz_tracking: gm6/gds(Mz) within 7.8 % of 3.43 over the five
       corners and the crossings. At gain 2 it falls 30 % under at ss_cold: listed in
       signoff/pending (rz_tracking_gain2).
   * - R10
     - The disabled state was not off.
     - high
     - X, D1, VZ and OUT pulled down, PB up, the start-up cut by EN.
     - Start-up bench, EN-low window: I(VDD) 0.0023 uA at most over the five corners and
       0.0023 uA over the crossings, against 1 uA.
   * - R11
     - The start-up row judged one start, and not EN tied high.
     - high
     - 10 us and 1 ms ramps with EN tied to VDD, an EN-low window and a restart; iref_ua the
       least start.
     - Row startup: 6.50 uA at worst; planted fault no_startup caught.
   * - R12
     - The five corners paired slow FETs with high resistors.
     - medium
     - Corners re-paired for the row each stresses most.
     - Every row at the limits' five corners; make grid on commit 67e17d2, 40 points of
       process, passives, supply and temperature: every loop and step row met except
       low_end_loop_gain at fs, 125 C (33.7 and 35.6 dB at 1.62 V, 39.7 dB at 1.98 V), stated
       in the datasheet.
   * - R13
     - The model was fitted without the divider.
     - medium
     - Fit with shrike_fb as the load.
     - Model bench at the five corners: settled output within 0.054 % of 2 x 0.40 V, as the
       transistors' (row model_gain_error); settling within 11.5 % of the transistors' (row
       model_settling).
   * - R14
     - make targets' arguments were loose.
     - low
     - CORNER is a limits corner or a bare process; unknown names refused.
     - pytest of the argument parsing passed.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - 1
     - A dead offset bench passes the offset row, since equal failure values have zero sigma.
     - high
     - The offset bench prints no figure for a dead sample.
     - Planted fault offset_en_low caught.
   * - 2
     - A model with a constant beta leaves out the pole of R1 || R2 with C_INN.
     - high
     - Fit the gain-2 loop gain with the divider driving the real INN; A(s) is T over the
       divider's measured ratio, and the loop closes at that ratio.
     - Row model_settling: 2.4 to 11.5 % at the five corners; the model's p2 (18 to 25 MHz)
       holds the divider's pole with R_Z C_X and the mirror's.

Review of the plan for the layout and model work
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - L1
     - CI would not build the layout nor run every configuration.
     - high
     - make test runs make layout, then ``signoff run`` on each configuration in signoff/.
     - The CI run: four configurations, the layout built from source.
   * - L2
     - The headroom bench stops measuring on the extracted core.
     - high
     - The headroom rows moved to shrike_margins.toml, which keeps the core on its schematic.
     - The CI run of shrike_margins.toml: every five-corner row measured and met.
   * - L3
     - The model's fault would change nothing that is simulated.
     - medium
     - The fault patches a schematic block (shrike_fb, a segment below the tap, gain 4/3),
       with a project row on the model's settled output.
     - Planted fault fb_segment caught by row model_gain_error (33.3 % at tt against 1 %).
   * - L4
     - The project judges the rows itself in shrike/results.py.
     - medium
     - Take each row's status from signoff's report.
     - shrike/results.py copies each status from spec/table.md and report.json;
       tests/test_results.py checks that a row that signoff marks missed is printed missed
       whatever its figure.
   * - L5
     - Test inputs have no tests/cases/.
     - low
     - Planted fault patches moved to tests/cases/.
     - tests/cases/ holds the five patches of the planted faults.

Review of the model and datasheet work
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - M1
     - The loop bench's fitted zero sits 4 to 5 times above its fitted second pole at every
       corner, though the design puts the zero on the output pole: a pole cancelled by a zero
       leaves a fit free to place the pair anywhere.
     - medium
     - The model asks only for what the step sees: one pole and one zero beyond the dominant
       pole, fitted to 1/(1 + T) up to 4 times the crossover; the model says what each stands
       for.
     - Model bench: error 2.4 to 11.5 % at the five corners; a fit of ln T itself missed by up
       to 27 % on the first design (design failures, section 14). pytest recovers a known loop with the zero in
       either half-plane.
   * - M2
     - make model at a corner outside the lock (ff at 1.8 V and 27 C) has no CI figures to
       stand in.
     - medium
     - make model runs the model bench's block simulations at its own corner first.
     - make model GAIN=2 VSTEP=0.5 CORNER=ff on commit 67e17d2 (datasheet, The model).
   * - M3
     - Bad arguments of make model: GAIN 0 or not a number, an unknown corner, a VSTEP past
       the supply.
     - low
     - One-line error and exit status 2 before any simulation; GAIN below 1 refused; any
       other GAIN closes the same open loop at 1/GAIN, which the command says.
     - pytest (tests/test_model.py): each bad argument, a GAIN of 4, exit before any run.
   * - M4
     - A step that leaves the input or output range would be answered linearly.
     - medium
     - The model bench measures both ranges at its corner; a follower that still follows at
       DC with a starved tail ends the input range.
     - pytest: a step past the range is refused with its reason; a starved tail ends the
       input range. Model bench at ss_cold: the input range ends at 0.78 V.
   * - M5
     - make sim printed about 40 raw figures in bench order.
     - low
     - The rows' figures first, with units and tags, then the rest.
     - make sim at tt; tests/test_sim.py.
   * - M6
     - Two poles and a zero cannot follow the transistors' slow tail at ss_cold (a component
       of about 55 ns after the overshoot), so an overshoot near the 0.1 % band decides the
       settling time.
     - medium
     - None beyond the fit of M1: the model's overshoot at ss_cold stays inside the band and
       its error there is 2.4 %.
     - Model bench at the five corners.

Repairs after the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - W1
     - No schematic carried wire loads.
     - medium
     - Estimated loads on the core (until drawn), the reference and the divider. The core's
       estimate was 4 to 20 times under the extraction, so the others now use 0.4 fF/um.
     - shrike-amp: design failures, section 11.
   * - W2
     - Every bench drove INP and EN from an ideal source.
     - medium
     - 2 kohm at INP, 5 kohm at EN, 1 ns edges; EN from a kit inverter in the start-up bench.
     - Every bench of the CI run.
   * - W3
     - The review table was in another folder and format.
     - low
     - This table.
     - This document.
   * - W4
     - Pending lacked the faults not built yet.
     - low
     - model_fault added until the fault came with the model; the layout fault is built.
     - signoff/pending in the CI run holds no fault.
   * - W5
     - The reference's loop stability was not shown.
     - high
     - I_B's crossings of its final value after the EN-high restart, as row reference_ringing.
     - Row reference_ringing: 1 crossing at every corner and crossing, a settle
       with no ringing.
   * - W6
     - CI ran shrike.toml alone.
     - high
     - make test runs every configuration.
     - The CI run.
   * - W7
     - Test inputs had no tests/cases/.
     - low
     - As L5.
     - As L5.
   * - X1
     - fs, 1.62 V, 125 C, res and cap low: loop gain 20.6 dB at INP 0.15 V, the gain-2 output
       0.289 V against 0.300 V, M2 -0.068 V over Vdsat.
     - high
     - M6 at L 0.8 with W/L 187, the replica at its density, the mirror balanced on the drawn
       core (design failures, section 8).
     - shrike_cross.toml: gain-2 output within 0.074 % of 0.3 V there and 0.21 % at every
       crossing (row x_low_end_gain_error, met); loop gain 33.7 dB against 40 and the pair
       saturated only from 0.355 V, out of reach (signoff/pending).
   * - X2
     - sf and ss at 1.62 V, -40 C: the tail's margin at INP 0.6 V.
     - medium
     - The mirror and M6 changes of X1 raised it.
     - Row x_input_range_high: 0.60 V at worst, met.
   * - X3
     - Every other crossing: stability, settling and start-up.
     - high
     - None needed.
     - shrike_cross.toml: PM 73.3 deg, UGB 10.8 MHz, settling 151 ns and start-up
       6.43 uA at worst over the thirteen crossings.
   * - S1
     - PM spread 12.4 deg against the stretch target of 8.
     - low
     - M6 at L 0.8, Cc 1.09 pF, Mz resized (design failures, section 9); kept with the first
       stage of section 16.
     - The CI run: 7.54 deg.
   * - S2
     - Noise 33.5 nV/rtHz at ff_hot against the stretch target of 30.
     - low
     - Three attempts (design failures, section 10), then the first stage at 4 x I_B (N1).
     - The CI run: 27.6 nV/rtHz at ff_hot, met.

The drawn core
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - D1
     - Every row must hold on the extracted core.
     - high
     - shrike_core gets its layout and parasitics "c" in shrike.toml and shrike_cross.toml.
     - The CI run: every binding row but model_settling met at the five corners.
   * - D2
     - The extracted core found dead at the fs crossing (gain-2 output 21.6 mV off).
     - high
     - Mirror resized on the extracted core until D1 sits on X there.
     - Row x_low_end_gain_error (X1).
   * - D3
     - A layout slip (an isolated p-well tapped to its device's drain) must be caught.
     - high
     - Planted fault layout_nulling_tap, built by make gds (design failures, section 12).
     - The CI run of shrike_core.toml: caught by lvs.
   * - D4
     - The row on the core alone cannot count in a kind analog configuration while the
       reference stays a schematic.
     - low
     - None until the reference is drawn; a pending row (relabelled in the review of revision 2,
       item V7).
     - Row core_gain: 72.99 dB at worst, printed by the CI run of shrike_core.toml.

Review of revision 2: the first stage
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - V5
     - The noise change breaks the macro's area budget: a larger MIM beside the devices and a
       wider tail and mirror take the core from 8,385 um2 past 9,500 um2.
     - medium
     - The first stage is resized before the macro is drawn. Cc lies over the current sources,
       with the device wiring kept in met2 and below, and its bottom plate on OUT.
     - lvs of the CI run of shrike_core.toml: shrike_core.area_um2 = 7163 um2.
   * - V6
     - Halving the pair's L to gain gm1 raises gds2 faster than gm1, so the worst DC gain drops
       under 72.6 dB, while a longer pair's gate puts the divider's pole near the gain-2
       crossover.
     - medium
     - The pair chosen against pm_gain2, the DC gain and gm1/I together (66/1.65 at the former
       pair's density), M6 at L 1 for the second stage's gain, and Mz one finger under the
       cancellation value (design failures, sections 16 and 17). The divider keeps its
       estimated route loads (FB 32 fF, OUT 20 fF) until it is drawn.
     - Rows dc_gain (72.71 dB at ff_hot) and pm_gain2 (61.36 deg at ss_hot) in the CI run,
       against 72.6 dB and 60.5 deg.
   * - V7
     - The core's own row (core_gain) stood pending as a fault of the sign-off tool, though the
       tool does as documented: a row of kind analog holds on extracted netlists, and the row's
       bench biases the core from the reference, which is not drawn.
     - low
     - The pending row names the undrawn reference as its reason. It closes when the reference
       is drawn.
     - The CI run of shrike_core.toml: OPEN on core_gain alone, whose figure is 72.99 dB at
       worst (ss_hot) against 66 dB.
   * - V8
     - Three crossing rows (x_low_end_loop_gain, x_headroom, x_input_range_low) stood pending
       with four recorded attempts and no out_of_reach record.
     - low
     - out_of_reach records on the three rows, one an attempt (design failures, section 8).
     - The CI runs of shrike_cross.toml and shrike_margins.toml: the rows printed unmet with
       their figures and listed in signoff/pending as out of reach.
   * - N1
     - Input noise 38.9 nV/rtHz at ff_hot against the stretch target of 30.
     - low
     - The tail at 4 x I_B with M5 twice as wide, the mirror twice as wide at its former
       density, the pair 66/1.65, Cc 2.31 pF.
     - Row noise in the CI run: 27.6 nV/rtHz at ff_hot, 16.9 to 27.6 over the five corners.
       The aim of 25 is not reached (design failures, section 16).
   * - N2
     - A user of a general-purpose amplifier finds no PSRR, CMRR, output range or wake-up time.
     - low
     - Plain decks (psrr, cmrr, out_range, wakeup) with the benches' source impedances and loads,
       each a row of the project's own at the five corners.
     - The CI run: PSRR 87.4 dB at 1 kHz and 72.5 dB at 100 kHz, CMRR 83.5 dB (67.5 dB at
       worst over 100 mismatch samples at tt), output range 0.244 to 1.555 V, wake-up 0.93 us,
       each at its worst corner.

Review of revision 2: the whole macro drawn
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - V1
     - The divider's ratio row could not pass at the planned 0.05 %: the kit's res_high_po
       mismatch gives these segments a ratio sigma near 0.21 %.
     - medium
     - Four equal segments in ABBA with end dummies; the row holds every one of 100 samples
       within 0.75 % of 0.5, with parasitics rc.
     - Row fb_ratio of shrike_fb.toml in the CI run: 0.533 % at worst over 100 samples at
       each of three corners, sigma 0.20 %.
   * - V5
     - The reference's 2,500 um2 takes the macro past its area budget.
     - medium
     - The reference under the core, within the core's width, the joined nets in a channel of
       met4 levels between them.
     - lvs of the CI run of shrike_amp.toml: shrike_amp.area_um2 = 10712 um2, under
       14,000; shrike_bias 1773 um2, shrike_fb 333 um2.
   * - V6
     - Once the divider is drawn, its estimated FB and OUT wire loads (52 fF) are in neither
       extraction, so the gain-2 phase margin reads about 2 deg high.
     - medium
     - Every bench with shrike_fb carries the user's route as bench capacitors: 32 fF on FB
       (80 um to INN) and 20 fF on OUT (50 um to R1).
     - Row pm_gain2 in the CI run: 61.36 deg at worst (ss_hot).
   * - A1
     - Every bench's check that the circuit is alive read the reference's output device by
       name, which the extraction renames, so no bench would print a figure once the
       reference is drawn.
     - high
     - The supply current (over 20 uA, about I_B = 1 uA) and the output judge a live circuit;
       the start-up bench reads I_B at the IB pin with .probe (design failures, section 19).
     - Planted faults bias_off_supply, bias_off_settling and bias_off_offset (the core's MEN
       gated by ENB, in layout and schematic alike) caught in the CI run.
   * - A2
     - The reference's restart read at its IB pin counts 5 to 7 crossings, from the core's PB
       node slewing, not from its loop.
     - medium
     - The loop's settling is read on the reference's own supply current (design failures,
       section 20).
     - Rows reference_ringing and x_reference_ringing: 1 crossing at every corner and crossing.
   * - A3
     - The circuit faults patched schematics that no longer reach the simulated netlists once
       every block is extracted.
     - high
     - Each circuit fault (no_startup, bias_off, fb_segment) patches the layout script and the
       schematic alike, with build = "make gds".
     - The CI run of shrike.toml: all six faults caught.
   * - A4
     - An integrator has no macro to place: no top cell with pins, no LEF, no antenna check.
     - high
     - layout/shrike_amp.py assembles the macro with its pins on met3; shrike.lef writes the
       LEF of shrike_amp and shrike_fb; make antenna runs Magic's antennacheck on every drawn
       cell and the macro, in CI.
     - The CI run: shrike_amp.toml SIGNOFF PASS (drc, lvs, pex, lef, macro_settling
       148.9 ns at worst); make antenna: 0 violations on each of the four cells.

Review of revision 2: the class-AB variant
------------------------------------------

shrike_amp_ab on its schematic, with the drawn reference and divider. The runs named here are
``signoff run signoff/shrike_ab.toml`` and ``signoff run signoff/shrike_ab_cross.toml`` on
commit 4496ea3 (SIGNOFF PASS and SIGNOFF OPEN), and ``make ab-load`` on the same commit. The
failing cases' figures come from ``signoff sim`` runs of the same benches on trial copies of
the cell, each with the one change that the case names.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - V2
     - Into a resistive load the second stage's gain is (gm6 + gm7) R_L: with 2 kohm the loop
       gain at 10 kHz is too low for -60 dB of THD, the open-loop gain with 10 kohm falls under
       60 dB, and M6's gate capacitance over the small A2 lowers UGB at ss_cold.
     - high
     - The output pair at 147 uA (M6 W 330, M7 W 288), I_AB = I_B so that M10 and M11 load X
       little, the NMOS translinear loop leading; Cc 1.9 pF and Mz W 41.25 set from the heavy
       load's UGB at ss_cold and the 2 pF phase margin at ss_hot. A longer-L mirror copy was
       tried and not kept: 1 dB of gain for 8 to 10 deg of PM (design failures, sections 25
       and 26).
     - Rows of shrike_ab.toml: thd -60.65 dB at ss_cold (rerun error -144 dB), gain_10k
       62.67 dB at ff_hot, ugb_heavy 11.72 MHz at ss_cold, pm_heavy 76.4 deg, pm with 2 pF
       62.3 deg at ss_hot (ff_cold 65.9), out_low 0.085 V and out_top_gap 0.013 V; the
       heavy-load loop bench prints A2, 18.3 dB at ss_cold (20.3 dB at tt).
   * - V3
     - EN low as planned, P and VBP pulled to VDD, still lets the lvt M7 and MABp leak at Vsg 0:
       3.1 uA from the supply at ff_hot (the disable bench on a copy with P pulled up and no
       M7S), over the 1 uA row.
     - high
     - M7S, a standard-Vt switch, in series with M7's source; P pulled to VSS, so that MABp
       has no Vsd; VBP up, VBN, the NMOS line and OUT down (design failures, section 28).
     - Rows idd_off (0.0066 uA at ff_hot) and out_off (0.0032 mV) with INP at 0.2 and 0.6 V
       at the five corners, and at the thirteen crossings (x_idd_off, x_out_off).
   * - V4
     - VBP is VDD less two lvt Vsg's; with the wells on VDD, or with the VBP stack at I_B/2,
       MNV under VBP leaves saturation at the slow-PMOS cold corners and I_q drops.
     - high
     - MABp and MBP2 each in an n-well on its own source; the stack at I_B/8; MABp W 108 at
       L 0.75 (design failures, section 24).
     - Rows vbp (0.327 V at ss_cold), vbp_margin (0.249 V) and p_x (0.338 V); at the
       crossings x_vbp, x_vbp_margin and x_p_x, met at all thirteen; the I_q goals:
       0.543 and 1.40 of the tt value (147.2 uA).
   * - B1
     - The quiescent current's spread over the corners stood at the bound: with the two
       translinear loops aimed at the same current, I_q at ss_cold was 0.50 of tt.
     - medium
     - The NMOS loop aims at 220 uA and the PMOS loop at 112.5; I_q settles at 147 uA at tt
       (design failures, section 29).
     - Goals iq_low_ratio 0.543 and iq_high_ratio 1.40 in the run of shrike_ab.toml.
   * - B2
     - A slip in the floating control (MABn's gate on the midpoint of the VBN stack) must be
       caught by a short bench.
     - medium
     - Planted fault ab_mabn_gate, a patch to a copy of shrike_stage2_ab.
     - Faults check of shrike_ab.toml: caught by the row pm (the loop bench).
   * - B3
     - At fs, 125 C, 1.62 V with res and cap low the variant's gain-2 loop at INP 0.15 V leaves
       OUT 21.8 mV low, and the loop bench prints nothing there.
     - low
     - None: the reused input pair leaves saturation at that input, as in class A, whose rows
       there are out of reach (design failures, sections 8 and 27).
     - shrike_ab_cross.toml: rows x_ugb and x_pm give no figure at that crossing and stand in
       signoff/pending; the other ten rows are met at all thirteen crossings.

Review of revision 3: the variant's tracking and margins
--------------------------------------------------------

shrike_amp_ab on its schematic, with the drawn reference and divider. The runs named here are
``signoff run signoff/shrike_ab.toml`` (SIGNOFF PASS) and ``signoff run
signoff/shrike_ab_cross.toml`` (SIGNOFF OPEN on x_ugb_heavy) on commit 9d2544d, and ``make
baseline VARIANT=ab`` on the same commit. Since then the planted fault ab_mabn_gate is caught by
drive_source, not by pm (design failures, section 35), and B3 is mended (section 27).

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - T1
     - A replica on I_B cannot track the variant's output stage: I_q/I_B moves from 12.3 to
       18.2 over the corners, X sat 14 to 38 mV under R, and R_Z (gm6 + gm7) ran from 4.35 to
       8.16, with a PM spread of 16.2 deg.
     - high
     - shrike_replica_ab: a cascoded copy of M6 mirrored into M6r and Mzr at M6's density, so
       that R sits on X with or without load. A copy of M7, the plan's example, lost the phase
       margin into 2 kohm (design failures, section 30).
     - Tracking bench: R_Z (gm6 + gm7) 3.67 to 4.13 at the five corners (rz_tracking, 6.1 % of
       the aim 3.91 at worst) and within 7.6 % at the thirteen crossings (x_rz_tracking); X - R
       within 2.5 mV. PM with 2 pF 66.26 to 74.24 deg, spread 7.98 (goal pm_spread_deg, at most
       8); the fixed-gate copy spreads 9.62 deg with R_Z (gm6 + gm7) from 2.71 to 7.95.
   * - T2
     - The supply budget did not close: 267.4 uA at tt, with nothing left for the I_q that THD
       at ss_cold needs.
     - medium
     - The NB line and the VBN stack at I_B/4; the replica's copy takes 7 uA in place of M9's
       10; I_q 146 uA at tt.
     - Row supply_current 250.5 uA (stretch row supply_current_10pct, at most 252, met). THD
       at ss_cold -60.68 dB, under its target of -63 (pending, design failures, section 33).
   * - T3
     - The first stage has no room for the noise aim of 25 nV/rtHz.
     - low
     - None in this revision: the variant's pair keeps class A's devices.
     - None; the variant has no noise row, and class A's noise row is met in CI.
   * - T4
     - A first-stage change after the variant is drawn reopens Mz and the layout.
     - medium
     - Every schematic change of this revision is made before the drawing: Cc 2.18 pF and Mz
       85/0.8 for the aim at C_X 1.26 pF.
     - None yet: the drawn variant's rows come with its layout.
   * - T5
     - I_AB does more than bias a gate: the pole at P lies near the gain-2 crossover.
     - medium
     - I_AB stays at I_B. The pole at P is placed on purpose under UGB at the high-UGB
       corners (M7's gate and 3 pF from P to VDD), which narrows the PM spread (design
       failures, section 31).
     - Rows pm (66.26 deg at worst), settling (202.7 ns at ss_cold) and slew (8.18 V/us at
       ss_cold) of shrike_ab.toml. The variant's model carries no pole at P yet: no run covers
       that part.
   * - B4
     - X on the mirror's D1 at tt costs THD at ff_hot, and the targets 10 % inside the rows
       conflict with the supply target and the PM-spread goal.
     - medium
     - M6 210/0.8 with X 3.9 mV under D1 at tt; MBN1 and MBP1 set where THD at ss_cold and
       ff_hot meet (design failures, sections 32 to 34).
     - Row d1_balance (-3.93 mV at tt). Stretch rows of shrike_ab.toml: dc_gain, ugb, pm,
       slew, offset, settling and supply met 10 % inside their rows; thd_10pct (-60.67 dB),
       gain_10k_10pct (62.37 dB) and ugb_heavy_10pct (10.35 MHz) missed and pending, as is
       x_ugb_heavy at two crossings (9.67 MHz), each with three recorded attempts.

Review of revision 3: the variant drawn
---------------------------------------

shrike_amp_ab with its core drawn by layout/shrike_core_ab.py and extracted. The runs named here
are ``signoff run`` of signoff/shrike_ab.toml (SIGNOFF PASS), shrike_ab_cross.toml (SIGNOFF OPEN
on x_ugb_heavy), shrike_ab_margins.toml, shrike_core_ab.toml and shrike_amp_ab.toml (each SIGNOFF
PASS) on commit d51f862, and ``make baseline VARIANT=ab`` on the same commit. The items E1 to E6
were found while drawing the core; T4 is the plan's.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - T4
     - A schematic change after the variant is drawn reopens Mz and the layout.
     - medium
     - The drawing settled Cc and Mz as the tracking revision left them. The one change after
       extraction, MBN1 from 3.1 to 2.85 um (E1), moves neither, and the script redraws it.
     - rz_tracking and x_rz_tracking of shrike_ab_margins.toml: 6.2 % and 7.8 % of the aim at
       worst. pm of shrike_ab.toml: 68.24 to 75.17 deg, spread 6.93 deg.
   * - E1
     - The extracted one-finger devices conduct about 5 % less than the schematic's nf devices
       at the same bias, so I_q fell: 240.7 uA of supply at tt and THD -59.85 dB at ss_cold.
     - high
     - MBN1 2.85/0.8, where THD at ss_cold and ff_hot meet on the extracted core; the schematic's
       nf of M5, MPB and M10 follows the drawn fingers (design failures, section 40).
     - supply_current 250.4 uA (supply_current_10pct met) and thd -60.54 dB at worst (met)
       of shrike_ab.toml; macro_thd of shrike_amp_ab.toml -60.54 dB at worst.
   * - E2
     - MABn drawn in two 2 um fingers lost the narrow-width lift that its loop counts on: THD
       -58.71 dB at ss_cold.
     - high
     - MABn drawn as one 4 um finger, as in the schematic (design failures, section 39).
     - thd of shrike_ab.toml, as for E1.
   * - E3
     - The main n-well covered the isolated p-wells of Mz and Mzr, tying X and R to VDD.
     - high
     - The main well is cut around the block and joins its ring (design failures, section 36).
     - lvs of shrike_core_ab.toml and shrike_amp_ab.toml, passed. The planted fault
       layout_ab_control_drain (MABn's drain on VBN in the script) is caught by lvs.
   * - E4
     - Tap strips only under the spine band left diffusion more than 15 um from a tap (LU.2,
       LU.3).
     - medium
     - Tap strips across the rows and one more p-tap (design failures, section 38).
     - drc of shrike_core_ab.toml and shrike_amp_ab.toml (KLayout and Magic), passed.
   * - E5
     - The planted fault ab_mabn_gate, a patch of the schematic, no longer reached the rows that
       simulate the extracted core.
     - medium
     - The fault runs in shrike_ab_margins.toml, on the schematic core (design failures, section
       41).
     - Faults check of shrike_ab_margins.toml: d1_balance fails with X 50 mV under D1 at tt.
   * - E6
     - The variant's margins after extraction: THD 0.54 dB inside its row, the UGB with 2 kohm
       under 10 MHz at three crossings.
     - medium
     - None kept: five attempts on the extracted core (design failures, section 40) move THD at
       ss_cold and ff_hot against each other or cost supply or PM spread.
     - thd_10pct (-60.54 dB), gain_10k_10pct (62.53 dB) and ugb_heavy_10pct (10.06 MHz) of
       shrike_ab.toml missed and pending; x_ugb_heavy of shrike_ab_cross.toml 9.38 MHz at worst,
       pending. Antenna: ``make antenna``, 0 violations on shrike_core_ab and shrike_amp_ab.

Review of revision 3: the views a user reads
--------------------------------------------

Part F of the plan: the model of both macros, the make targets' variables, and the followers
against load capacitance. The runs named here are ``signoff sim signoff/shrike.toml model`` and
``signoff sim signoff/shrike_ab.toml model`` at the five corners on commit ab2ec70, the faults
check of shrike_ab.toml in the CI run on commit 367c580 (the same figures as those
``signoff sim`` runs, and SIGNOFF PASS for every configuration that passed before), and ``make
cl-load`` on commit 0173677.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and what it showed
   * - M6
     - The model missed the transistors' gain-2 settling by 11.5 % at tt (2.4 to 11.5 % over the
       corners, the CI run of commit 3f31c46): the divider's pole sat in the forward path, the
       pair's knee was a fixed tanh and nothing followed the tail after the overshoot.
     - medium
     - The divider's pole in the feedback path, the input's lag, the knee fitted to the
       follower's edge, and two slow terms fitted to the measured closed loop's tail (design
       failures, section 43). The Mz and Cc doublet, the plan's first candidate, is not needed:
       the fitted slow terms stay under 0.01 in gain.
     - Row model_settling_5pct of shrike.toml: 0.33 to 1.87 %, met at the five corners. The
       specification's model_settling (15 %) and model_gain_error rows; the planted fault
       fb_segment (model_gain_error) in CI.
   * - T5
     - The variant's model carried no pole at P: with class A's fit it settles 16.4 % early at
       tt.
     - medium
     - Node P's pole measured from P over X (0.50 to 1.10 MHz) and its zero fitted with the
       bias lines' terms to the follower's large step, whose tail is large-signal (design
       failures, section 44). Three attempts miss 5 %; the best is kept.
     - Row model_settling of shrike_ab.toml (15 %): 0.56 to 9.64 %, met; model_settling_5pct
       (stretch): 9.64 % at ss_cold, missed and pending. The planted fault ab_model_tail (the
       class-A fit in the variant) is caught by model_settling at tt, 16.37 %.
   * - T4
     - A change of part F to a cell reopens Mz and the layout.
     - medium
     - Part F changes no cell: the model's node P comes from the bench (benches/ab/model.sp
       probes the extracted core's net), not from a label or a device.
     - ``git diff 9e15638`` (the revision's start) touches nothing under cells/ or layout/.
   * - F1
     - The second stage's comment puts P's pole at about 5 MHz; the model bench measures it at
       0.50 to 1.10 MHz (0.90 MHz at tt), with P moving 2.2 to 5.7 times X at low frequencies.
     - low
     - None in this revision, which changes no cell (T4): the comment stays until the cell is
       next opened, and the datasheet gives the measured figures.
     - The variant's model bench at the five corners (pp_mhz and p_gain).
   * - F2
     - make model took no VARIANT, and a bad VARIANT, CORNER, GAIN or VSTEP reached the block
       simulations' set-up before it was refused.
     - low
     - make model VARIANT=ab fits the variant from its own blocks. make sim, make model and make
       baseline check their variables as make reads the Makefile (shrike/make_args.py): one line
       and exit status 2 before anything is built or simulated.
     - tests/test_make_args.py runs make on a copy holding only the Makefile and the checker: a
       bad variable stops it with one line, status 2 and no build folder.
   * - F3
     - R_Z is set for 2 pF: beyond about 3.4 pF at tt the zero no longer sits on the output
       pole, and the phase margin falls.
     - medium
     - None in this revision (design failures, section 45); the datasheet gives the largest
       loads at 45 and 55 deg at each corner.
     - ``make cl-load``: class A keeps 45 deg up to 13.9 pF (ff_cold), the variant up to 18.9 pF
       (ss_hot). Stretch rows cl_pm45, cl_pm55 and cl_ugb of shrike_cl.toml and shrike_ab_cl.toml
       missed and pending; their binding rows (2 pF) met.
   * - F4
     - make model VARIANT=ab refused the specification's step: the model's input range ended at
       0.296 V at tt, where the follower's supply had moved 2 %, the slope of the variant's
       I_q with OUT and no starving.
     - medium
     - The supply is judged against its straight trend around mid-input (design failures,
       section 46).
     - tests/test_model.py (a supply that follows OUT starves nothing); make model VARIANT=ab
       at tt and ss_cold on commit 8804438 (datasheet, The model).
