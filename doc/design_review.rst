# shrike-amp: the project's review table

Each finding of the design review of the plan (R1 to R14) and each case of the second review of
the plan, with the test or run that covers it and what it showed. "The CI run" is the whole
sign-off run of `.ci/run` (`make test`) on commit b13771d: its figures are in
build/signoff/shrike/spec/values.csv and each bench's run.log under build/signoff/shrike/spec/.
Every figure here is on the schematic; nothing is drawn or extracted yet. Rows of the project's
own configuration (signoff/shrike.toml) are stretch rows: printed at every corner, gating
nothing; a miss stands in signoff/pending.

## Design review of the plan

| id | finding | test or run that covers it | what it showed (the CI run) |
|---|---|---|---|
| R1 | the input pair cannot reach the benches' common mode | headroom bench, follower DC sweep of INP from 0.05 to 0.7 V at the five corners, printing Vds - Vdsat of M1, M2 and M5 and abs(V(OUT) - V(INP)): rows input_range_low and input_range_high; loop bench, loop gain at gain 2 with INP 0.15 V: row low_end_loop_gain | pair saturated from 0.22 V (ff_hot) to 0.63 V (ss_cold) at worst; follower error under 1.4 mV from 0.15 to 0.6 V; loop gain at INP 0.15 V 46.6 dB at worst (ss_hot). Met only after the pair's n-well was moved from the tail to VDD (docs/failures.md, failure 3), a change from the plan's device types |
| R2 | the replica stack does not fit at 1.62 V | headroom bench: stack_min_v = VDD - V(VZ) - Vsd,sat(M9), row replica_stack; the Vds - Vdsat of M9, Mzr and M6r at every point | 0.22 V at ss_hot, 0.31 V at ss_cold; M9, Mzr and M6r saturated at every corner |
| R3 | headroom was checked at one corner | headroom bench at the five corners: Vds - Vdsat of every device of the signal path, the replica and the reference's branches at the benches' levels (follower at 0.5 V; gain 2 at INP 0.40 V; pair and tail at INP 0.25 and 0.6 V), row headroom (at least 0.1 V) | 0.126 V at worst (ss_cold). The figures come from one headroom bench that takes the operating points of the other benches' levels, not from each bench: device probes work on the schematic only, so the row benches stay free of them for the extracted core |
| R4 | DC gain and M6 saturation at the high-current hot corner | ac bench, row dc_gain at every corner; headroom bench, M6's Vds - Vdsat | 76.0 dB at ss_hot (the plan's 68 dB floor held); at ss_hot M6 has 0.31 V over its Vdsat with OUT at 0.5 V and 0.11 V with OUT at 0.3 V (the gain-2 step's start), so its Vdsat is under 0.19 V, within the plan's 0.25 V. Not yet covered: the datasheet's gain at OUT 0.3 V at ss_hot (the datasheet is not built) |
| R5 | a dead circuit passes every row with only a maximum | every bench prints its figure only when the circuit is alive (I_B > 1 uA, OUT within 20 mV of its target); the step and loop decks leave a .dead file and their posts print no figure; planted faults ref_off_supply, ref_off_settling and ref_off_offset (the reference held off) must fail spec:supply_current, spec:settling and spec:offset_sigma; pytest: the extractors raise on a flat and a clipped trace (tests/test_extract.py) | faults check: all three caught; pytest passed |
| R6 | the 0.1 % band equals ngspice's default accuracy | slew and step benches at reltol 1e-5, vntol 1e-7, at most 0.5 ns a step; the step bench runs the step again at half the step and a tenth of reltol, row settle_accuracy (at most 1 %), at all five corners; pytest of a known-tau exponential with and without 0.02 % noise | settle_ns moves by 0.08 % at most (ff_hot); pytest passed |
| R7 | the divider fights the input capacitance and the second stage | loop bench, the whole circuit at gain 2 (shrike_fb, R1 + R2 about 81 kohm), row pm_gain2 at the five corners | 59.5 deg at worst (ss_hot) |
| R8 | the zero target left out C_X and the MIM corner | R_Z gm6 target 4.8 from 1 + (CL + C_X)/Cc + C_X CL/Cc^2 with C_X = 0.6 pF from the tt operating point (cells/shrike_stage2.spice); the loop bench's post prints fitted p2, z and p3 beside pm_deg at the five corners | fitted poles printed in each loop run.log. Not yet covered: make baseline (not built; in signoff/pending) |
| R9 | square-law tracking fails out of strong inversion | Mzr and M6r at M6's current density (cells/shrike_replica.spice); headroom bench, gm6/gds(Mz) at the five corners, row rz_tracking (within 10 % of 4.8, in the unity-gain loop) | 1.2 % (tt) to 8.6 % (ss_cold) in the unity-gain loop. At gain 2 with the divider (OUT 0.8 V, I_FB taken from M6) gm6/gds(Mz) falls to 3.56 at ss_cold, 26 % under the target: not met there, listed in signoff/pending (rz_tracking_gain2) |
| R10 | the disabled state was not off | start-up bench's EN-low window, two amplifiers on their own supplies with INP at 0.2 V and 0.6 V: I_B and the greater I(VDD) | I(VDD) 0.0064 uA at most (ff_hot), against 1 uA; I_B 0.00017 uA at most (ff_hot), against 0.1 uA |
| R11 | the start-up row judged one start, and not EN tied high | start-up bench: 10 us and 1 ms ramps with EN tied to VDD, the EN-low window, the restart; iref_ua the least start, 0 while the start-up still conducts over 1 % of I_B; planted fault no_startup (the start-up device cut out) must fail spec:startup | iref_ua 6.50 uA at worst (ss_cold); start-up current 3.4e-5 uA at most once running; the fault was caught |
| R12 | the five corners paired slow FETs with high resistors | the limits' corners, as re-paired (every row at all five) | every row judged at the five corners. Not yet covered: the datasheet's PVT grid over tt/ss/ff/sf/fs and both passive corners (not built; in signoff/pending) |
| R13 | the model was fitted without the divider | the model row | not yet covered: the model is not built (signoff/pending, shrike:spec:model_settling) |
| R14 | make targets' arguments were loose | pytest tests/test_corners.py: a limits corner, a bare process with and without VDD and TEMP, an unknown name and a non-numeric VDD refused; `make sim CORNER=bogus` exits 2 with the valid names | pytest passed |

## Second review of the plan

| case | finding | test or run that covers it | status |
|---|---|---|---|
| 1 | a dead offset bench passes the offset row, since equal failure values have zero sigma | the offset bench prints no vos_mv when a sample is dead, so the row is not measured and fails; planted fault offset_en_low (the offset deck alone leaves EN low) must fail spec:offset_sigma | fixed: the fault was caught in the CI run |
| 2 | a model with a constant beta leaves out the pole of R1 and R2 with C_INN, and cannot meet the 15 % settling row | the model's rule, written into its pending row: fit two poles and the zero to the gain-2 loop gain measured with the divider driving the real INN, multiply by GAIN for A(s), keep beta = 1/GAIN | not built yet: the model comes after the layout (signoff/pending) |
