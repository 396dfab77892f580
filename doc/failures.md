# shrike-amp: design failures

Each failure met while designing, with its cause and its fix. "Seen" figures come from
`signoff sim` runs of one bench at one corner on the schematic of the time (or from a bench with
an ideal bias current, before the reference existed, where said so); "the CI run" is the whole
sign-off run of `.ci/run` on commit b13771d.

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
