# shrike-amp: design failures

Each failure met while designing, with its cause and its fix. "Seen" figures come from
`signoff sim` runs of one bench at one corner on the schematic of the time (or from a bench with
an ideal bias current, before the reference existed, where said so). In sections 1 to 7 "the CI
run" is the whole sign-off run of `.ci/run` on commit b13771d; from section 8 on it is the run
named in the section. Section 8 onward runs the core extracted where it says so.

## 1. Offset sigma 2.9 to 3.0 mV against a 3 mV limit

- Seen: offset bench, 100 fixed-seed samples, 2.94 mV at tt, 2.99 mV at ss_cold, 2.96 mV at
  ff_hot, with the pair pfet_01v8_lvt W/L 20/2 and the mirror nfet_01v8_lvt 9/3.
- Cause: the plan's Pelgrom figures (5.9 mV um for the PMOS, 3.4 mV um for the NMOS) are not the
  lvt devices'. A bench of matched diode pairs at 10 uA (100 samples, tt) gave 2.34 mV for
  pfet_01v8_lvt 20/2 (about 15 mV um) and 1.62 mV for nfet_01v8_lvt 9/3 (about 8.4 mV um); the
  standard-threshold devices gave 9.2 and 4.5 mV um.
- Fix: pair 40/2 (80 um2 each), mirror 12/4 (48 um2 each). Offset sigma 1.95 mV at tt and
  2.01 mV worst (ss_cold) in the CI run. The larger pair adds input capacitance at INN;
  the gain-2 phase margin stays at 59.5 deg or more (pm_gain2 row, the CI run).

## 2. A standard-threshold mirror lost the gain-2 step's start

- Seen: with M3/M4 as nfet_01v8 (for their lower mismatch), the loop bench found the gain-2
  amplifier at INP 0.15 V with OUT 0.17 V off its target at tt.
- Cause: D1 = Vgs3 rose by about 0.15 V, which put M1 in triode at low INP (design review R1).
- Fix: M3/M4 back to nfet_01v8_lvt, with more area (failure 1).

## 3. Input pair out of saturation at the hot corners

- Seen: headroom bench (follower DC sweep), n-well of M1/M2 on the tail: the pair had 0.1 V
  over Vdsat only above INP 0.465 V at ff_hot and 0.365 V at ss_hot; the follower erred by
  17 mV at INP 0.15 to 0.6 V at ff_hot.
- Cause: the pfet_01v8_lvt threshold falls to about 0.2 V at ff, 125 C, while Vgs3 (nfet
  lvt) stays near 0.45 V, so the pair's drains sit above its sources' reach at low INP.
- Fix: the pair's n-well on VDD instead of the tail (a change from the plan's device types).
  The body effect adds about 0.2 V to Vsg at low INP and under 0.05 V at INP 0.6 V and 1.62 V.
  In the CI run the pair is saturated from 0.22 V (ff_hot) to 0.63 V (ss_cold) at worst (rows
  input_range_low, input_range_high), and the follower error is under 1.4 mV from 0.15 V to
  0.6 V at every corner (headroom bench).

## 4. The replica stack did not fit at ss_hot

- Seen: M9 at -0.02 V over Vsd,sat at ss_hot, with the PMOS sources at W/L 10 per 10 uA and
  M6 at W/L 24 (ideal-current bench, before the reference existed).
- Cause: VZ = Vgs6r + Vgs_zr = 1.39 V at 1.62 V, leaving M9 less than its 0.2 V of Vsd,sat.
- Fix: every PMOS source at half the density (W/L 20 per 10 uA, Vsd,sat 0.17 V at ss_hot) and
  M6 at W/L 48 (its replicas at the same density). replica_stack row: 0.22 V worst (ss_hot) in the CI run.

## 5. DC gain of 65 dB at the hot corners

- Seen: 64.7 dB at ff_hot, 65.8 dB at ss_hot (ideal-current bench), M6 at L 1 and the mirror
  at L 2.
- Cause: nfet_01v8_lvt has gds/Id of 0.14 to 0.19 /V at L of 2 or less; both stages' gains
  rest on it.
- Fix: M6 at L 1.5 and the mirror at L 4; the PMOS sources at L 2 (gds/Id 0.011 /V for M7).
  dc_gain row: 76.0 dB worst (ss_hot) in the CI run.

## 6. A dead circuit was an error in the step bench, not a failing row

- Seen: the planted fault ref_off (reference held off) was not caught for spec:settling: the
  step deck wrote no trace, and its post script exited with an error, which signoff counts as a
  crash of the run, not as a failing row.
- Cause: the post ran the extractor on a file that the deck, by design, had not written.
- Fix: a deck that finds the circuit dead leaves step.dead (loop.dead in the loop bench), and
  the post then prints no figure, so the row fails as not measured; a trace that the extractor
  cannot judge is still an error.

## 7. Start-up bench samples off by 1 % after EN's edges

- Seen: in the reference's start-up bench, I_B read about 1 % off after EN's edges although
  every node had settled.
- Cause: the trapezoidal rule leaves capacitor currents ringing from point to point.
- Fix: the start-up bench integrates with Gear.

## 8. The input pair at fs, 125 C and 1.62 V

- Seen: `signoff sim` of the loop, step and headroom benches at thirteen crossings of the
  specification's ranges (a configuration under build/ that added the crossings to the limits'
  corners), on the schematic of commit ea3c9a4. At fs, 1.62 V, 125 C with res and cap low the
  loop gain at gain 2 with INP 0.15 V was 20.6 dB, the gain-2 output 0.289 V against 0.300 V,
  M2 had -0.068 V over Vdsat in the follower, and the pair was saturated by 0.1 V only from INP
  0.455 V. The same at 1.98 V: 25.9 dB, 0.39 V. At ff, 1.62 V, 125 C, res and cap low: 33 dB.
- Cause: M2 stays saturated while INP >= V(X) - |Vtp| + Vdsat, and V(X) = Vgs6. At fs the lvt
  PMOS threshold is at its lowest and its body effect is smallest at 1.62 V, while the slow lvt
  NMOS gives the highest Vgs6.
- Attempts, each on the schematic of commit ea3c9a4 with the sizes changed (`signoff sim` of
  loop and headroom at the five corners and the crossing):
  1. Pair in stronger inversion (W/L 20/4 and 10/8): V(X) - |Vtp| does not move; UGB and the top
     of the input range were lost.
  2. M6 wider at the same L (144/1.5): Vgs6 falls, but C_X doubles and PM fell to 53.7 deg.
  3. M6 at shorter L and higher W/L at about the same gate area, with the mirror and replica at
     its current density: at the crossing, 108/1 gave the pair saturated from 0.38 V; 150/0.8
     gave 0.345 V and 36.8 dB; 200/0.8 gave 0.32 V and 39.2 dB; 240/0.8 (commit 9d6f67d) gave
     40.6 dB but PM 59.9 deg at ss_hot, too little left for extraction (this one on the schematic
     of commit 484184d with M6, the mirror, the replica and Mz resized).
  4. The extracted core as drawn at commit 7153f74 (M6 150/0.8, mirror 31/2 at M6's density) was
     found dead at this crossing in the CI run of commit b026f37: the gain-2 output erred by 21.6 mV, more
     than the loop bench's 20 mV alive band. With the pair out of saturation, any difference
     between X and D1 becomes input offset. There it was 33 mV, since M6 and the mirror, at equal
     current density, differ in L. The mirror was
     resized on the extracted core until D1 sat on X at the crossing: 24/3 gave D1 - X = +8.7 mV,
     29.6/3 gave -11.5 mV, 23.2/2.5 (commit 902cfc2) gave +0.4 mV.
- Fix: M6 150/0.8 (W/L 187), the replica at its density (12.5/0.8), the mirror 23.2/2.5. On the
  extracted core at the crossing the gain-2 output errs by 0.11 % at INP 0.15 V (row
  x_low_end_gain_error), against 3.7 % before.
- Not mended: the loop gain there is 34.0 dB against the 40 dB of row x_low_end_loop_gain, and
  the pair is saturated by 0.1 V only from 0.35 V (x_input_range_low). Vgs6 is in weak inversion
  already (gm/Id 19 at tt), where each doubling of W/L lowers it by about 25 mV at 125 C while
  C_X doubles; only a lower-threshold second-stage device or a level shift between X and M6
  would move it, and neither is in this design. Both rows stand in signoff/pending.
- With the first stage of section 16 (the CI run of commit cfd0b09, extracted core): 33.7 dB at
  1.62 V and 39.7 dB at 1.98 V at this crossing, the pair saturated by 0.1 V from INP 0.355 V
  and 0.295 V, and the gain-2 output within 0.1 % of its line only from 0.346 V and 0.308 V
  (row x_out_range_low). The rows x_low_end_loop_gain, x_headroom, x_input_range_low and
  x_out_range_low carry the four attempts above as out_of_reach records, one file each under
  doc/attempts/ ("Input pair at fs, 125 C and 1.62 V", attempts 1 to 4).

## 9. Phase-margin spread over the stretch target

- Seen: 12.4 deg (60.5 deg at ss_hot to 72.9 deg at ff_hot), the CI run of commit b13771d,
  against the stretch target of 8 deg.
- Cause: PM falls about 1 deg for each MHz of UGB. The non-dominant poles stay near 60 MHz at
  every corner while UGB, about gm1/Cc with the current following 1/R, moves 1.7 times.
- Attempts, on the schematic of commit ea3c9a4 with the sizes changed, loop at the five corners:
  1. M6 at shorter L and higher W/L (section 8, attempt 3): the first non-dominant pole rises
     with gm6/C_X. 108/1: 8.8 deg; 96/1: 8.7 deg; 150/0.8: 8.1 deg.
  2. The mirror at L 4 (36/4, with M6 108/1): PM 59 to 67 deg; its larger gate lowered the
     mirror pole.
  3. Tail current and Cc scaled together, on the schematic with M6 at 150/0.8 (as in commit
     484184d): 30 uA with 1.5 pF gave 6.9 deg, 25 uA with 1.25 pF
     7.5 deg, 40 uA with 2 pF 6.2 deg, but the tail's margin at INP 0.6 V fell to 0.585 to 0.615
     V at ss_cold, a row of its own (input_range_high).
  4. On the extracted core (commits 902cfc2 and d651d5a): 8.2 deg with Cc 1 pF; 7.7 deg with
     Cc 1.09 pF and Mz 33.2/0.8 for the new zero target of 4.41. Drawing Mzr in Mz's finger
     width (commit 2b0e6de) gave 7.95 deg in the CI run of that commit.
- Fix: Cc 1.09 pF, Mz 33.2/0.8 in eight fingers, Mzr in three of the same width.

## 10. Input noise over the stretch target

- Seen: 33.5 nV/rtHz at ff_hot in the CI run of commit b13771d; 38.2 nV/rtHz after the change of
  section 8 (schematic), 38.9 nV/rtHz on the extracted core (commit d651d5a).
- Cause: .noise's contributions at ff_hot: M3 and M4 70 %, M1 and M2 29 %. The mirror at
  its low Vgs runs near weak inversion, where gm3 is about 1.5 gm1.
- Attempts, on the schematic with M6 at 150/0.8 (as in commit 484184d) and the sizes changed,
  noise at the five corners:
  1. Mirror at lower W/L (16/4): 34.7 nV/rtHz, but D1 rises and PM spread grows to 9 deg.
  2. Tail current and Cc doubled (40 uA, 2 pF): 33.4 nV/rtHz; 30 uA and 1.5 pF: 35.1; the tail
     loses its margin (section 9, attempt 3).
  3. Pair 50/2 with 25 uA and Cc 1.25 pF: 34.1 nV/rtHz.
- Not mended: input noise goes as the root of (1 + gm3/gm1)/gm1. Reaching 30 nV/rtHz needs gm1
  about 1.6 times higher, that is about twice the pair current with twice Cc, and a tail wide
  enough to keep its margin at INP 0.6 V. The row is a stretch row; its miss stood in
  signoff/pending until section 16 met it.

## 11. Estimated wire loads against the extraction

- Seen: the core's estimated wire loads (commit 9d6f67d), 0.1 fF/um of met1 to substrate,
  against the extracted netlist of commit d651d5a (every capacitor on the net, couplings
  included):

  | net | estimate (fF) | extracted (fF) |
  |---|---|---|
  | PB | 20 | 161 |
  | OUT | 15 | 155 |
  | X | 15 | 83 |
  | D1 | 3 | 59 |
  | TAIL | 3 | 57 |
  | Y | 14 | 53 |
  | VZ | 6 | 38 |
  | INP, INN | 5 each | 24 each |

- Cause: the estimate left out the coupling to neighbouring wires and the vertical met2 buses
  that run the height of the core, and each device's gate and diffusion wiring.
- Fix: the core's estimates are gone with its drawing. The reference's and the divider's stay,
  now at 0.4 fF/um, the density that the drawn core shows.

## 12. The layout fault could not be built by make layout

- Seen: with build = "make layout", signoff reported the planted layout fault's build as failed,
  which it counts as no catch.
- Cause: make layout runs `signoff extract`, whose netgen match stops on the planted mismatch
  before signoff's lvs check can judge it.
- Fix: make gds draws the GDS alone and make layout adds the extraction; the fault's build is
  make gds, and lvs catches it.

## 13. What the extraction moved

Not a failure: the rows of signoff/shrike.toml at the five corners, on the schematic core
without wire loads (`signoff sim ... --schematic` on commit 2b0e6de) against the extracted core
(the CI run of commit 2b0e6de). The extraction adds 888 fF of wiring to the core, most of it on
PB, OUT, X and the pair's tail (section 11).

| row | schematic, worst | extracted, worst |
|---|---|---|
| dc_gain | 72.60 dB (ff_hot) | 72.59 dB (ff_hot) |
| ugb | 12.33 MHz (ss_cold) | 11.78 MHz (ss_cold) |
| pm | 68.15 to 76.41 deg | 67.71 to 75.66 deg |
| pm_gain2 | 62.74 deg (ss_hot) | 61.81 deg (ss_hot) |
| slew_rise | 8.40 V/us (ss_cold) | 7.84 V/us (ss_cold) |
| slew_fall | 8.80 V/us (ss_cold) | 8.59 V/us (ss_cold) |
| settling | 110.1 ns (ss_cold) | 123.1 ns (ff_hot) |

Every row holds on the extracted core; the phase-margin spread is 8.3 deg on the schematic and
7.95 deg extracted.

## 14. The first model missed the transistors' settling by 27 %

- Seen: with the two poles and the zero fitted to the gain-2 loop gain T itself, the model's
  settling time was 6 to 27 % over the transistors' at the five corners (`signoff sim
  signoff/shrike.toml model` on the extracted core, on the tree before commit 0eefe34), worst
  at ss_cold (139 ns against 110 ns).
  The fit also moved between two minima at ss_hot and ff_cold, with the zero in either
  half-plane.
- Cause: at 0.1 % of 0.8 V the settling time turns on a tail of a few hundred microvolts. A fit
  of ln T weighs every decade alike, so the closed loop's damping came out lower than the
  transistors', and the model's overshoot crossed the band edge where theirs stayed inside.
- Fix: the fit matches 1/(1 + T), the function that the settling error passes through, from
  10 Hz to 4 times the crossover. The model's error then lies between 6.0 and 10.2 % at the
  five corners, the zero lands in the right half-plane between 60 and 77 MHz at each, and a
  wider or narrower band (3 or 6 times the crossover) moves the error by under 1.5 points.
  Placing the slew limit after the second pole, or giving the pair a square-law or clipped
  transfer in place of tanh, was tried against the same traces and left ss_cold and ff_cold
  20 % out.

## 15. The model bench took three minutes a corner

- Seen: the model's block simulations at tt, on the tree before commit 0eefe34, ran in 16 s
  from a shell and in 170 s under signoff.
- Cause: signoff starts ngspice with `set ngbehavior=hsa`, under which every point of a DC sweep
  restarts with gmin stepping; the two range sweeps at 5 mV steps took 140 s.
- Fix: the sweeps step by 40 mV (input) and 20 mV (output). The bench takes about 45 s a corner.
- Seen again with the first stage of section 16: 143 s a corner at tt (`signoff sim
  signoff/shrike.toml model --corner tt` on commit 04479b4), of which the two sweeps took 65 s,
  and the planted fault fb_segment, which runs the bench at five corners beside the other
  faults, took 12 minutes of the CI run.
- Fix: the ranges come from slow ramps (10 mV/us) in one transient, with the sources turned into
  ramps by `alter` and back (commit 01208f9). The bench takes 50 s a corner.

## 16. The first stage at 4 x I_B: DC gain against the gain-2 phase margin

- Seen: with the tail at 4 x I_B, the mirror twice as wide and the pair twice as wide at the
  same L (80/2), `signoff sim` of ac, loop and noise at the five corners on the schematic of
  commit cedf34a with the sizes changed gave noise 27.5 nV/rtHz at ff_hot and the DC gain held
  (72.60 dB), but pm_gain2 fell to 57.2 deg at ss_hot.
- Cause: gm1 only doubles at the same W/L and density, while the pair's gate capacitance
  doubles too (cgg 0.52 pF). With R1 || R2 = 20 kohm the divider's pole falls to 18.7 MHz,
  twice the gain-2 crossover at ss_hot. A shorter L keeps the gate small but raises gds2, and
  the first stage's gain falls faster than gm1 rises.
- Attempts, on the same schematic with Cc 2.18 to 2.59 pF (worst DC gain, worst pm_gain2):
  1. Pair 60/1.5: 71.56 dB, 62.4 deg. Pair 60/2: 71.88 dB, 59.5 deg. Pair 70/2: 72.29 dB,
     55.9 deg. Pair 64/1.75: 71.90 dB, 59.5 deg.
  2. The mirror at L 3 and 3.5 for a lower gds4: 0.4 to 0.7 dB more, but PM 3 to 6 deg less
     from the mirror's pole, and D1 fell 6 to 11 mV under X.
  3. M6 at L 1 (W/L 187): gds6 9 % lower, 0.8 dB more, with X 8 mV lower. At L 1.2 the gain
     rose 1.4 dB, but C_X reached 1.43 pF and PM fell to 69.0 deg.
  4. Pair 64/1.75 with M6 165/1: 72.78 dB and 61.5 deg, but at the crossing sf, 1.62 V, -40 C
     the tail was saturated by 0.1 V only up to INP 0.595 V (row x_input_range_high), since the
     pair's density had risen 10 % over the former pair's.
- Fix: M6 165/1, whose W/L puts X on D1 with the mirror at its former density; the pair 66/1.65
  (W/L 40, the former density); Cc 2.31 pF; Mz as in section 17. On the extracted core in the
  CI run of commit cfd0b09: DC gain 72.71 dB (ff_hot), pm_gain2 61.21 deg (ss_hot), UGB 11.61 MHz
  (ss_cold), slew 7.53 V/us (ss_cold), noise 27.6 nV/rtHz (ff_hot), supply 200.1 uA at tt.
- Not reached: the noise aim of 25 nV/rtHz. The noise row (30 nV/rtHz) is met.

## 17. The nulling device at the cancellation value

- Seen: with Mz at 8 fingers of M6's width (R_Z gm6 2.93 at tt, against the cancellation value
  1 + (CL + C_X)/Cc + C_X CL/Cc^2 = 2.9 on the drawn core), pm_gain2 was 60.1 deg at ss_hot
  on the extracted core (`signoff sim` of loop at the five corners, on the tree before commit
  04479b4), under the 60.5 deg that the first stage's resizing aimed at.
- Cause: at gain 2 the loop crosses over near the divider's pole with the pair's input
  capacitance (23 to 27 MHz), and a zero on the output pole leaves that pole's lag.
- Fix: one finger fewer (R_Z gm6 3.35 at tt) puts the zero about 15 % under the output pole,
  whose lead covers it: pm_gain2 61.2 deg, with the PM spread 7.35 deg (same run, 7 fingers).
  The replica holds the new ratio as well as the old (row rz_tracking, target 3.43).

## 18. The assembly's first joins were open

- Seen: `signoff extract signoff/shrike_amp.toml shrike_amp` on the first drafts of
  layout/shrike_amp.py reported the reference's VDD, EN, ENB and IB unmatched, then KLayout's
  and Magic's DRC found met3 spacing of 15 nm (met3.2) and via3 spacing and enclosure faults.
- Cause: a met4 link drawn between the ends of two spines ran 300 nm short of its vias where
  the lower spine lay to the right; the risers from the reference stopped at the via's lower
  edge; the riser of IB ran up beside the EN spine of the reference, 0.6 um away from its own;
  a via on the EN port's 0.4 um pad lost its enclosure.
- Fix: each link spans both vias; each riser covers its via; a riser that meets another net's
  met3 on its way up starts from the nearest clear column, reached by a met4 hop at the port,
  at least 0.5 um from it.

## 19. Benches read devices that the extraction renames

- Seen: once the reference was drawn, every bench's check that the circuit is alive read
  @m.xdut.xbias.xmno...[id], which the extracted netlist does not hold, so no bench would have
  printed a figure.
- Cause: Magic's extraction numbers its devices; only net names survive.
- Fix: a bench judges its amplifier alive by its supply current (over 20 uA, about I_B = 1 uA
  in a macro drawing 20 x I_B) and its output. The start-up bench reads I_B at the reference's
  IB pin with ngspice's .probe, and the start-up node S in place of MSU's current.

## 20. I_B at the pin rings where the reference's loop does not

- Seen: `signoff sim signoff/shrike.toml startup --corner tt` with I_B read at the IB pin gave
  5 to 7 crossings of the final value +-1 % after the restart (row reference_ringing, at most
  1), where MNO's own current, read by name on the schematic in the same run, gave 1.
- Cause: after EN rises, the core's PB node (about 11 pF of gates) slews down for about 500 ns,
  and the IB node follows it. Its capacitance discharges into the pin, so the pin current dips
  1.15 % under its final value while MNO's current has settled.
- Fix: the reference's settling (overshoot, ringing, settle time) is read on its own supply
  current, twice its loop current, through a sense source of its own: 1 crossing at every
  corner. I_B itself, at the pin, gives the start-up row.

## 21. A planted fault that lvs could not match ran on unnamed nets

- Seen: the planted fault no_startup, moved into the reference's layout and schematic, was
  not caught by the startup row: the run printed no figure, because v(xbias1.s) did not exist.
- Cause: the patch gave MSU's drain a net of its own on a new met2 track, which lay on the
  tap's met2 and joined VSS. The faulty layout then did not match the faulty schematic, so
  the extraction kept Magic's own net names.
- Fix: MSU's drain goes on its own source SE, an existing track, in both views; lvs matches and
  the startup row catches the fault (iref_ua 0 at every corner).

## 22. npc.2 in the reference's start-up row

- Seen: the first signoff run of shrike_bias.toml failed DRC on npc.2 between the gate bars of
  MSU and MSE.
- Cause: gate bars of two nets 0.27 um apart, closer than their npc allows.
- Fix: MSU on a diffusion of its own, apart from MSE.

## 23. The first class-AB stage lost its phase margin into 2 kohm

- Seen: the first cut of shrike_stage2_ab (M6 82.5/1, I_q near 75 uA, Mz as class A's) in
  the follower with 2 kohm to mid-supply: the loop gain flattened above 10 MHz and the phase
  margin fell at ss_cold (`signoff sim` of the heavy-load loop bench on the schematic).
- Cause: sinking the load's current raises X, and with it Mz's source: R_Z rises, the
  compensation zero falls to about 15 MHz, and above it the loop gain levels at about
  gm1 R_Z instead of falling.
- Fix at the time: a wider Mz. The later, wider M6 (section 25) keeps X low under load, and Mz
  went back to W 41.25 for the phase margin with 2 pF alone (62.3 deg at ss_hot; the row
  pm_heavy is 76.4 deg at worst, the run of shrike_ab.toml on commit 4496ea3).

## 24. DC gain against VBP's headroom on M7's L

- Seen: with M7 and its copy MBP1 at L 0.75 the DC gain with 2 pF was 65.5 dB at ff_hot,
  under 66; at L 1 it was 68.0 dB but VBP stood only 0.087 V over MNV's Vds,sat at ss_cold,
  under the 0.1 V of the row vbp_margin (`signoff sim` of ac and headroom, five corners).
- Cause: VBP is VDD less two lvt Vsg's (MBP1 at M7's density and MBP2 at MABp's); a longer
  M7 raises its Vsg, and MBP1's with it, by about 60 mV at ss_cold.
- Attempts: MABp at L 0.5 gave the headroom back (+57 mV) but its DIBL moved I_q to 161 uA
  at tt and the ratio ss_cold/tt to 0.46, under the goal's 0.5; M7 at L 0.75 with the rest
  unchanged gave +15 mV only.
- Fix: M7 at L 1 for the gain (72.4 dB at ff_hot), MABp four times MBP2 at W 108, L 0.75, and
  the VBP stack at I_B/8: VBP 0.327 V and 0.249 V over MNV's Vds,sat at ss_cold, 0.217 V at
  sf, -40 C, 1.62 V with res and cap high (rows vbp, vbp_margin, x_vbp; the runs of
  shrike_ab.toml and shrike_ab_cross.toml on commit 4496ea3).

## 25. THD into 2 kohm: -51 dB at ss_cold and -49 dB at ff_hot

- Seen: the THD bench at gain 2, 0.6 V pp at 10 kHz, 2 kohm with 2 pF, on the first sized
  stage (I_q 75 uA, M6 82.5/1, M7 72/0.75, I_AB 4 x I_B): -59.9 dB at tt, -51.3 at ss_cold,
  -54.8 at ss_hot, -67.7 at ff_cold, -52.7 at ff_hot (`signoff sim` of thd, five corners).
- Attempts that did not move it (ss_cold, ff_hot):
  1. Both translinear loops aimed at 100 uA: -53.5, -49.6 dB.
  2. M7 widened to 200 um so that gm7 comes nearer gm6: -53.4, -49.2 dB.
  3. I_AB halved for the first stage's gain (1.5 dB more into 10 kohm): -54.2, -49.1 dB.
- Cause, from the harmonics of V(X), V(P) and INP - FB in one run at each corner: at ff_hot
  the error's second harmonic was five times V(X)'s over A1, so it arose in the first stage:
  at the sine's low peak INP is low and M6, sinking the load, lifts X, the pair's drain, and
  M2 came within 0.1 V of leaving saturation. At ss_cold the output stage itself (I_q only half
  its tt value against 150 uA of peak load current) gave V(X) a second harmonic of 30 % and
  the error followed V(X) over A1.
- Fix: M6 four times wider (W 330, Vgs6 lower, X lower), I_AB = I_B, I_q 147 uA at tt with
  the NMOS loop leading (section 29), M7 W 288: THD -66.2 dB at tt and -60.65 at ss_cold, the
  worst (row thd; rerun error -144 dB; the run of shrike_ab.toml on commit 4496ea3). The
  margin at ss_cold is 0.65 dB.

## 26. Open-loop gain into 10 kohm under 60 dB

- Seen: 53.3 to 56.9 dB over the five corners (`signoff sim` of ac_10k on the same first
  stage as section 25).
- Cause: A2 is (gm6 + gm7) / (gds6 + gds7 + 1/R_L), about 27 dB with 10 kohm, and A1 was
  3.6 dB under class A's because M10 and M11 at 4 x I_B added 1.2 uS to X's 4.5 uS.
- Attempts: I_q 65 uA with M11 80/2: 52.1 to 55.7 dB. M11 at L 4 and 8 with I_q 97 uA: 55.6
  to 59.2 dB. A first-stage copy with the mirror at L 3.5: 0.3 dB more and 4 deg less PM; at
  L 5, 1 dB more and 8 to 10 deg less PM at the crossings, not kept.
- Fix: I_AB = I_B (M10 and M11 at I_B), M6 W 330, I_q 147 uA: 62.67 dB at ff_hot, the worst
  (row gain_10k, the run of shrike_ab.toml on commit 4496ea3), and 60.9 dB at worst over the
  thirteen crossings (x_gain_10k, at fs, 125 C, 1.62 V with res and cap low).

## 27. The class-AB gain-2 loop at INP 0.15 V at fs, 125 C, 1.62 V

- Seen: at that crossing (res and cap low) the loop bench's gain-2 amplifier at INP 0.15 V
  holds OUT at 0.278 V, 21.8 mV under 0.3 V, past the bench's 20 mV bound for a live
  amplifier, so the bench prints no loop figure (rows x_ugb and x_pm of shrike_ab_cross.toml,
  the run on commit 4496ea3). The class-A macro there errs by 0.074 %.
- Cause: the reused input pair is out of saturation at that input (M1 and M2 Vsd 0.16 and
  0.19 V at TAIL 0.69 V, an operating point of that amplifier alone at that crossing), as in
  class A (section 8); the variant's X, Vgs6 at I_q 226 uA,
  sits at 0.50 V there.
- Fix: the variant's X balanced on D1 at tt (section 34). The pair is still out of saturation
  there, but X and D1 now move together: the gain-2 output at INP 0.15 V errs by 0.70 % of 0.3 V,
  loop gain 38.7 dB, and the loop bench gives UGB 17.6 MHz and PM 68.0 deg at that crossing
  (rows x_ugb and x_pm, met; the run of signoff/shrike_ab_cross.toml on commit 9d2544d).

## 28. EN low as planned still drew 3.1 uA

- Seen: with P and VBP pulled to VDD on EN low (design review V3), the disable bench gave
  3.1 uA from the supply at ff_hot, against the row's 1 uA; with M7S added and P still pulled
  up, 1.35 uA (`signoff sim` of disable on those two copies of the final cell).
- Cause: the lvt M7 (W 288) and MABp (W 108) leak at Vsg 0 at 125 C: M7 into OUT's pull-down,
  MABp from P into X's.
- Fix: M7S, a standard-Vt PMOS in series with M7's source, and P pulled to VSS, so that MABp
  has no Vsd: 0.0066 uA at ff_hot (row idd_off, the run of shrike_ab.toml on commit 4496ea3).

## 29. The quiescent current's spread at the bound

- Seen: with both translinear loops aimed at the same I_q (M6/MBN1 and M7/MBP1 giving 148.5 uA
  with MABn and MABp at their copies' densities), I_q at ss_cold was 0.501 of its tt value,
  against the goal's 0.5 (`signoff sim` of headroom at the five corners).
- Cause: I_B itself falls to 0.65 of its tt value at ss_cold; the rest is the loops' own
  spread, which follows how I_AB splits between MABn and MABp.
- Attempts: the loops aimed at 130 uA (NMOS) and 170 uA (PMOS): 0.487; at 170 and 127: 0.518.
- Fix: the NMOS loop aims at 220 uA and the PMOS loop at 112.5 uA, and I_q settles at 147 uA:
  0.543 and 1.40 of the tt value at ss_cold and ss_hot (goals iq_low_ratio and
  iq_high_ratio, the run of shrike_ab.toml on commit 4496ea3).

## 30. The variant's replica on I_B did not track its output stage

- Seen: R_Z (gm6 + gm7) of shrike_amp_ab from 4.35 (ss_cold) to 8.16 (ff_hot), 6.01 at tt, and
  X 14 to 38 mV under the replica's node R at the five corners and ten crossings (design review
  T1); the phase margin with 2 pF spread 16.2 deg.
- Cause: the replica ran on I_B while M6 runs on I_q, and I_q/I_B moves with the corner, so Mz's
  Vgs carried n Ut ln of that ratio.
- Attempts (`signoff sim` of the loop, heavy-load loop and a probe of R_Z at the five corners, on
  trial copies of the cells while the replica of commit 41c7157 was designed):
  1. A 1/24 copy of M7 (gate on P, source on VS7) feeding Mzr and M6r at M6's density: R_Z
     (gm6 + gm7) 11.6 to 13.1 with the old Mz, X within 3.5 mV of R at rest. With 2 kohm,
     M6 sinks the load and M7 backs off, so VZ fell while X rose: UGB 38 MHz and PM 44 deg in the
     heavy-load follower at ss_cold.
  2. A copy of M6 (gate on X) mirrored into the stack: R follows X with or without load, but the
     copy's drain sat 0.4 to 0.8 V above M6's, and its channel-length modulation put R 2 to 5 mV
     off X and R_Z (gm6 + gm7) 8 % off its middle.
- Fix: the copy of M6 cascoded by MCS (gate on VZ), so that its drain sits near Vgs6, and the
  PMOS mirror in lvt so that MCS keeps its Vds at ss_hot, 1.62 V (shrike_replica_ab). R_Z
  (gm6 + gm7) 3.67 to 4.13 at the five corners, within 6.1 % of the aim 3.91, and within 7.6 %
  at the thirteen crossings; X - R within 2.5 mV (rows rz_tracking and x_rz_tracking, the runs of
  signoff/shrike_ab.toml and signoff/shrike_ab_cross.toml on commit 9d2544d).

## 31. The variant's phase-margin spread once R_Z tracked

- Seen: with the replica of section 30 and Mz at the aim, PM with 2 pF 59.1 (ss_hot) to 72.4 deg
  (ff_hot), a spread of 13.3 deg against the 8 deg goal (the five corners, trial copy).
- Cause: PM fell about 0.9 deg for each MHz of UGB, which spans 1.75 times over the corners
  with the passives' corners (UGB ~ 1/(R Cc)). Added capacitance showed the lag's sources: 0.2 pF
  more cost 1.0 deg on D1 (the mirror pole), 1.1 on X (the pole of R_Z with C_X) and 0.8 on
  OUT, and nothing on P. The mirror at L 1 gained 9 deg at ss_hot but 5 dB of gain; the spread
  stayed 12.
- Fix: M6 at L 0.8 (W/L 262, C_X 1.26 pF against 2.0), which also sets X on D1 (section 34);
  Cc 2.18 pF; M7 432/1.5, whose gate with 3 pF of MIM from P to VDD puts the pole at P under
  UGB at the high-UGB corners, so that they cross over on gm6 alone. PM 66.26 (ss_hot) to 74.24
  deg (ff_hot), spread 7.98 deg (goal pm_spread_deg, the run of signoff/shrike_ab.toml on commit
  9d2544d). The fixed-gate copy spreads 9.62 deg (`make baseline VARIANT=ab`).

## 32. The variant's UGB into 2 kohm against its phase-margin spread

- Seen: with Cc at 2.18 pF the follower with 2 kohm and 2 pF crosses over at 10.35 MHz at
  ss_cold (target 11 MHz), and at 9.67 MHz at ff, 125 C, 1.62 V and 9.75 MHz at fs, -40 C,
  1.62 V, both with res and cap high, under the 10 MHz of row x_ugb_heavy (the runs of
  signoff/shrike_ab.toml and signoff/shrike_ab_cross.toml on commit 9d2544d). With Cc at 1.9 pF
  it was met at every crossing (11.02 MHz at worst, commit 4496ea3).
- Cause: with 2 kohm the second stage's gain falls to about 18.5 dB at the corners of least bias
  current, so UGB falls under gm1/Cc, while the 2 pF UGB at the other corners sets the PM spread
  (section 31). A smaller Cc lifts the first and widens the second.
- Attempts, recorded as "Heavy-load UGB of shrike_amp_ab at the crossings", attempts 1 to 3
  (doc/attempts/): Cc 2.10 pF (9.98 MHz, spread 8.26 deg); M7 576/1.5 with Cc 2.10 pF (10.02 MHz,
  spread 8.28 deg); a copy of M7 in the replica's stack so that R_Z rises under load (9.61 MHz).
  At the five corners, 6 pF at P with Cc 2.05 pF gave 10.92 MHz and a spread of 8.23 deg.
- Not mended: the goal of 8 deg is kept, and row x_ugb_heavy and the target ugb_heavy_10pct
  stand in signoff/pending.

## 33. The variant's THD and gain into 10 kohm under their targets

- Seen: THD into 2 kohm -60.68 dB at ss_cold and -60.67 dB at ff_hot (target -63 dB), open-loop
  gain into 10 kohm 62.37 dB at ff_hot (target 63 dB) (the run of signoff/shrike_ab.toml on
  commit 9d2544d), with the supply at 250.5 uA against its target of 252.
- Cause: I_q at tt is held to 146 uA by the supply target. At ss_cold the output stage runs on
  85 uA against the load's 150 uA peak; at ff_hot the harmonics of V(X) and of INP - FB showed the
  first stage's own second harmonic, which grows as X rises toward D1 (section 34).
- Attempts, each on a trial copy of the final cells with the one change named (`signoff sim` of
  thd, ac_10k, loop and the probe at the five corners):
  1. The NMOS loop leading further (MBN1 2.5, MBP1 16): I_q at ss_cold 0.65 of tt against 0.58,
     THD -63.3 dB at ss_cold, gain into 10 kohm 64.1 dB, but THD -58.0 dB at ff_hot, where M7
     is starved and V(X)'s second harmonic grew from 5 to 25 % of its first.
  2. The pair at 90/2.25 and 100/2.5 (W/L 40): THD -62.1 and -62.0 dB at ss_cold, -63.2 and
     -64.9 dB at ff_hot, gain into 10 kohm 63.7 and 63.3 dB, but the PM spread 9.9 and 11.5 deg.
  3. I_q 174 uA at tt: THD -62.5 dB at ss_cold and -60.8 dB at ff_hot, gain into 10 kohm 62.7
     dB, and the supply at 280 uA.
- Fix: MBN1 and MBP1 set where THD at ss_cold and ff_hot meet. The targets thd_10pct and
  gain_10k_10pct stand in signoff/pending.

## 34. X on D1 against THD at ff_hot

- Seen: balancing X on the mirror's D1 at tt cost THD at ff_hot: -64.2 dB with X 12.8 mV under
  D1 there, -62.6 dB with X 3 mV under, -57.5 dB with X 23 mV over (trial copies, THD at the
  five corners). Moving D1 by the mirror's size did the same as moving X by M6's.
- Cause: not isolated. A 1.5 to 3 mV offset in series with INN left THD unmoved, so the pair's
  operating point is not it; the first stage's own second harmonic follows X - D1.
- Fix: M6 210/0.8, X 3.9 mV under D1 at tt (row d1_balance, within 5 mV) and within 1 mV of it
  at ff_hot. At L 1 the same balance needed W 240 and more gate on X (section 31). The variant's
  own pair (shrike_pair_ab) keeps class A's devices and carries the estimated wire loads of D1
  and TAIL.

## 35. The variant's planted fault no longer moved the phase margin

- Seen: with MABn's gate on VBM (the planted fault ab_mabn_gate), I_q fell to 60 uA at tt but the
  phase margin with 2 pF stayed 55.9 deg or more at the five corners, so row pm no longer caught
  it (trial copy, loop bench).
- Cause: the replica now follows M6's current, so R_Z (gm6 + gm7) holds as I_q falls.
- Fix: the fault is aimed at row drive_source. MABn, its gate a Vgs low, cannot pull P down, and
  the current sourced at VDD - 0.3 V falls to 0.03 to 0.10 mA against 0.5 mA (faults check of the
  run of signoff/shrike_ab.toml on commit 9d2544d).

## 36. The drawn core's n-well covered the isolated p-wells

- Seen: the first extraction of shrike_core_ab put X and R on VDD (lvs: M6's gate and M4's
  drains on the VDD net).
- Cause: the n-well of the pmos rows was one rectangle to the right end of the output rows, and
  so covered the block of Mz and Mzr beside the pair and the current sources. Their p-well holes
  became n-well, and their taps tied the bodies X and R to VDD.
- Fix: the main n-well is drawn as a region with the block cut out. It still overlaps the
  block's n-well ring by 0.2 um, so the two join, since Magic wants 4.5 um between a deep n-well
  and any other n-well.

## 37. M6C's gate on a second bar

- Seen: lvs found one nfet_01v8_lvt gate alone on a net at the right end of the second-stage row.
- Cause: M6C was an island of its own past M6's end dummy. Its gate X formed a second X bar, and
  the drawing step that takes a bar to its spine wires only a net's first bar.
- Fix: M6C and MCS continue M6's diffusion, so M6C is M6's 43rd finger and shares its gate bar.
  The end dummy follows them.

## 38. Latch-up spacing in the drawn core

- Seen: Magic's drc found 97 places of n-diffusion more than 15 um from a p-tap (LU.2) and 39 of
  p-diffusion more than 15 um from an n-tap (LU.3).
- Cause: the tap strips spanned only the spine band on the left, so the right half of the long
  rows lay beyond 15 um of any tap. The second stage, the mirror and the sinks shared two p-tap
  strips 40 um apart, and the replica's 10 um mirror sat alone above the last n-tap.
- Fix: tap strips across the rows (short of the isolated block), a p-tap between the second
  stage and the mirror, and MPA and MPZ moved into the first current-source row.

## 39. MABn drawn in two fingers lost its narrow-width lift

- Seen: THD into 2 kohm on the extracted macro at ss_cold was -58.71 dB against the row's -60,
  and -60.69 dB on the schematic (`signoff sim` of shrike_ab.toml's thd bench at tt, ss_cold and
  ff_hot).
- Cause: MABn (4/1) was drawn as two 2 um fingers, the width of MBN2. The NMOS loop counts on
  MABn being wider than MBN2, whose narrow-width threshold lifts I_q at ss_cold. At
  ss and -40 C one nfet_01v8_lvt of 4/1 conducts 1.30 uA and two of 2/1 1.10 uA at the same bias
  (a probe deck on the kit's models).
- Fix: MABn is drawn as one 4 um finger, as in the schematic. THD at ss_cold became -59.85 dB.

## 40. The extracted fingers conduct less than the schematic's nf devices

- Seen: with every device drawn as in the schematic, the extracted variant drew 240.7 uA at tt
  against 250.4 uA on the schematic, and THD into 2 kohm at ss_cold stayed at -59.85 dB, under
  the row (`signoff run` of shrike_ab.toml on the extracted core).
- Cause: Magic extracts each finger as a device of its own. The models give a 210/0.8 device
  with nf = 42 75.7 uA, and 42 devices of 5/0.8 71.6 uA at the same bias (5.4 % less, ss and
  -40 C). M6 then needs more Vgs for its current, and the translinear loops settle at a lower
  I_q.
- Fix: MBN1 from 3.1 to 2.85 um, where THD at ss_cold and ff_hot meet on the extracted core
  (-60.57 and -60.54 dB) at 250.4 uA. The nf of M5, MPB and M10 in the schematic now follows
  their drawn 10 um fingers.
- Attempts towards the -63 dB target, each a trial copy of the extracted core with the one change
  named, `signoff sim` of thd (and supply or loop) at the corners named:
  1. MBN1 from 2.5 to 3.1 um: THD at ss_cold from -61.86 to -59.85 dB as ff_hot goes from
     -60.06 to -60.96 dB. They meet near 2.85 um.
  2. MBP1 at 4 to 6 um, with MBN1 at 3.0 to 3.3 um: at best -60.51 dB at ss_cold and -60.95 dB
     at ff_hot, at 255.5 uA, over the 252 uA target.
  3. MBN2 at 1.6 um, a stronger narrow-width lift: -62.04 dB at ss_cold but -60.05 dB at ff_hot,
     at 268.9 uA. With MBN1 at 2.9 um as well, -62.79 and -59.81 dB at 278.9 uA.
  4. X against D1, the mirror's fingers at 2.8 and 3.0 um or M6's at 4.8 and 5.2 um: 0.4 dB at
     most, and M6's 5.2 um fingers at 254.2 uA.
  5. The pair at 78/1.95 (W/L 40, as now): -61.14 dB at ss_cold and -61.71 dB at ff_hot, but the
     phase-margin spread with 2 pF 7.85 deg against its goal of 8 (the loop bench at the five
     corners). Not kept, since it leaves the spread 0.15 deg of margin for 0.6 dB of THD.
- The target thd_10pct stays in signoff/pending at -60.54 dB.

## 41. The variant's planted fault no longer reached its rows

- Seen: the faults check of shrike_ab.toml on the extracted core: no item of drive_source went
  from pass to fail under ab_mabn_gate.
- Cause: the fault patches cells/shrike_stage2_ab.spice, and shrike_ab.toml now simulates the
  extracted core, on which the schematic's patch has no effect.
- Fix: the fault moves to shrike_ab_margins.toml, which simulates the schematic core. With MABn's
  gate on VBM the quiescent current falls and X sits 50 mV under D1 at tt, and row d1_balance
  (+-5 mV) catches it.

## 42. The heavy-load UGB at the crossings fell on extraction

- Seen: the follower with 2 kohm and 2 pF crosses over at 9.38 MHz at ff, 125 C, 1.62 V with res
  and cap high on the extracted core, against 9.67 MHz on the schematic, and now under 10 MHz at
  three crossings (`signoff run` of shrike_ab_cross.toml).
- Cause: not separated. The extracted core runs at a lower I_q than its schematic did (section
  40) and adds the wiring capacitance of OUT and X.
- Fix: none kept. The row stays in signoff/pending with the records of section 32.

## 43. The model missed the transistors' gain-2 settling by up to 11.5 %

- Seen: the model's settling time against the transistors' at gain 2, 2.4 to 11.5 % over the
  five corners (11.5 % at tt), in the CI run of commit 3f31c46, within the specification's 15 %
  but not within the 5 % of design review M6.
- Cause: three parts of the model that its fit could not see. The divider's pole (R1 || R2 with
  INN's capacitance, 20 to 31 MHz) was lumped into the amplifier's p2, ahead of the pair's
  limit, where in the circuit it lies after OUT; the pair's knee was a fixed tanh, softer than
  the one that the follower's edge asks for at every corner (n 2.9 to 12 below); and nothing in
  the model followed the slow tail after the overshoot, which the two poles and the zero of the
  loop-gain fit leave out.
- Fix: the divider's pole measured on its own (FB over OUT) and put in the feedback path, the
  input's lag read off the closed loop from the input's driver, the knee's sharpness n fitted to
  the follower's edge (2.9 to 12), and two slow terms fitted to the tail of the measured closed
  loop's gain-2 step. `signoff sim signoff/shrike.toml model` at the five corners on commit
  ab2ec70: 0.33 to 1.87 %, and row model_settling_5pct is met.

## 44. The variant's model misses 5 % (attempts 1 to 3)

- Seen: with the class-A fit, the variant's model settles 16.4 % early at tt (4.0 to 16.4 % over
  the five corners; `signoff sim signoff/shrike_ab.toml model` on the working tree of commit
  9e15638).
- Cause: the variant's tail after a large step is not the small-signal one. In ngspice on the
  tt run's deck, the 0.5 V step leaves 1.4 per mille of the step at 120 ns, where 20 mV steps at
  either end of the input range leave 0.5. While OUT slews, X dips 28 mV; P, which follows X
  through the floating control with its own pole (0.90 MHz at tt), follows it and comes back
  over about 50 ns after the slew, so M7's current errs while it does.
- Attempts: (1) node P as a pole and zero in the forward path, fitted within the loop gain: the
  fit pushed p2 to its bound and the model's step did not end at ss_hot; (2) P's pole measured
  from P over X, its zero and the bias lines fitted to the small-signal tail: 4.0 to 16.4 %;
  (3) the same terms fitted to the follower's large step: 0.56 to 9.64 %. Records:
  doc/attempts/ab_model_settling_1.md to _3.md.
- Fix: attempt 3 kept. Row model_settling of shrike_ab.toml (15 %) is met at 9.64 % (ss_cold);
  row model_settling_5pct (stretch) is missed and stands in signoff/pending. Attempt 2's fit is
  the planted fault ab_model_tail, which model_settling catches at tt. The model would need X
  and P as states of their own, with the output stage's transconductances, to follow the
  variant's large-signal tail.

## 45. The phase margin against load capacitance

- Seen: `make cl-load` on commit 0173677: the class-A follower keeps 45 deg only up to 13.9 pF
  and 55 deg up to 7.9 pF at ff_cold (38.8 deg at 20 pF); the variant keeps 45 deg up to 18.9 pF
  and 55 deg up to 8.1 pF at ss_hot (44.4 deg at 20 pF); at ss_cold UGB falls under 10 MHz
  between 10 and 15 pF (class A) and between 7 and 10 pF (the variant).
- Cause: R_Z is set by the replica for 2 pF. The output pole falls with the load while the zero
  stays, so beyond 3.4 pF at tt the zero no longer lifts the pole's phase (datasheet, Load
  capacitance).
- Fix: none in this revision; the compensation stays set for the specification's 2 pF. The
  stretch rows cl_pm45, cl_pm55 and cl_ugb of both load configurations stand in signoff/pending
  with their worst figures. A load beyond the datasheet's table needs a series resistor at OUT
  or a larger Cc, which is the user's choice.

## 46. make model VARIANT=ab refused the specification's step

- Seen: `make model VARIANT=ab` at tt on commit a934dfc answered "the input at 0.15 V lies
  outside the input range, 0.296 V to 0.712 V" and gave no figures, though the transistors
  settle from that input (row settling of shrike_ab.toml).
- Cause: the model's input range ended where the follower's supply current moved 2 % from its
  value at 0.5 V, a test of a starving tail. The variant's supply holds the output stage's I_q,
  which moves with OUT, about 1 % each 100 mV at tt, so the test read the slope as starving.
- Fix: the supply is judged against its straight trend fitted from 0.4 to 0.6 V of input. The
  variant's input range reads 0.08 to 0.13 V at its low end over the five corners (the same run's
  data, fitted again), class A's high end moves up by 0.01 to 0.04 V, and tests/test_model.py
  holds a supply that follows OUT.
