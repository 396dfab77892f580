shrike-amp datasheet
====================

shrike-amp is a two-stage Miller operational amplifier macro for SKY130 mixed-signal chips, on
1.8 V devices. It is meant as the general-purpose on-chip amplifier for filters, buffers and
converter drivers. A PMOS-input pair with an NMOS mirror drives an NMOS common-source second
stage, compensated by a MIM capacitor Cc (2.31 pF) in series with a triode NMOS nulling device.
The nulling device's gate comes from a replica of the second stage, so that R_Z gm6 is set by
device ratios and the compensation zero stays on the output pole over process, supply and
temperature. A beta-multiplier reference on res_high_po, with its own start-up circuit, biases
both stages. There is no trim and no logic. The enable is a pin.

Unless stated otherwise, every figure comes from the whole sign-off run of ``.ci/run`` (``make
test``) on commit 3f31c46, with the reference, the core (both stages, the nulling device and the
replica) and the feedback divider each simulated from Magic's extraction of its layout
(capacitance only). "Five corners" are those of the specification's limits:

========  =======  =====  ======  ==========
corner    process  VDD    temp    res, cap
========  =======  =====  ======  ==========
tt        tt       1.8 V  27 C    typical
ss_cold   ss       1.62   -40     high
ss_hot    ss       1.62   125     low
ff_cold   ff       1.98   -40     low
ff_hot    ff       1.98   125     high
========  =======  =====  ======  ==========

Pins
----

The macro is the subcircuit ``shrike_amp`` in cells/shrike_amp.spice. The feedback network is
the user's. The product's gain-2 divider, ``shrike_fb`` (R1 = R2 = 40 kohm of res_high_po,
returned to ground), is the one that every gain-2 figure below uses.

=====  =========  ===========================================================================
pin    direction  function
=====  =========  ===========================================================================
VDD    supply     1.62 to 1.98 V
VSS    supply     ground, also the substrate
EN     input      enable, active high at VDD level; low turns every branch off and pulls OUT
                  to VSS
INP    input      noninverting input
INN    input      inverting input
OUT    output     amplifier output, rated for 2 pF
=====  =========  ===========================================================================

Operating conditions
--------------------

=============================  ===========================================================
quantity                       range
=============================  ===========================================================
supply VDD                     1.62 to 1.98 V
temperature                    -40 to 125 C
load                           2 pF, with the gain-2 divider (80 kohm) where it is used
input common mode              0.25 to 0.6 V with the pair saturated at every corner and
                               crossing but fs, 125 C (see Known limits); regulating from
                               0.15 V
output, gain 2                 0.25 to 1.55 V within 0.1 % of its line at the five
                               corners; from 0.3 V at the crossings but fs, 125 C (see
                               Known limits)
=============================  ===========================================================

Electrical characteristics
--------------------------

Minimum, tt and maximum over the five corners, 2 pF load. The worst corner is named where the
limit is one-sided.

===========================================  ======  ======  ======  ==============  =============
parameter                                    min     tt      max     limit           worst corner
===========================================  ======  ======  ======  ==============  =============
open-loop DC gain, follower, INP 0.5 V (dB)  72.71   73.39   73.39   >= 66           ff_hot
unity-gain bandwidth (MHz)                   11.62   15.05   20.06   >= 10           ss_cold
phase margin, follower (deg)                 73.09   77.32   80.63   >= 55           ff_cold
phase margin, gain 2 (deg)                   61.36   66.05   69.70   >= 55           ss_hot
slew rate, rising (V/us)                     7.53    12.56   19.97   >= 5            ss_cold
slew rate, falling (V/us)                    8.45    13.14   19.59   >= 5            ss_cold
input offset sigma, 100 samples (mV)         1.61    1.64    1.64    <= 3            ff_hot
gain-2 settling, 0.15 to 0.40 V (ns)         102.8   106.8   148.9   <= 500          ss_cold
supply current, gain 2 (uA)                          200.1           <= 280          tt only
reference current after start-up (uA)        6.51    10.00   15.27   >= 1            ss_cold
input noise at 100 kHz (nV/rtHz)             16.9    21.6    27.6    <= 30 stretch   ff_hot
loop gain at gain 2, INP 0.15 V (dB)         53.5    60.5    61.7    >= 40           ff_hot
gain-2 output error at INP 0.15 V (%)        0.007   0.027   0.061   <= 1            ss_cold
PSRR from VDD, 1 kHz (dB)                    87.4    92.4    98.8    >= 60           ss_cold
PSRR from VDD, 100 kHz (dB)                  72.5    74.1    74.9    >= 40           ss_cold
CMRR, 1 kHz (dB)                             83.5    96.1    97.8    >= 60           ss_hot
output range at gain 2, low end (V)          0.115   0.167   0.244   <= 0.3          ff_hot
output range at gain 2, high end (V)         1.555   1.761   1.948   >= 1.2          ss_hot
wake-up from EN, to 0.1 % (us)               0.41    0.56    0.93    <= 10           ss_cold
===========================================  ======  ======  ======  ==============  =============

The phase-margin spread over the five corners is 7.54 deg (80.63 deg at ff_hot less 73.09 deg
at ff_cold), within the specification's stretch target of 8 deg. Input noise meets its
stretch target of 30 nV/rtHz at every corner. The offset sigma is of the extracted blocks'
devices with the kit's mismatch, 100 fixed-seed samples a corner.

PSRR is the ratio of a ripple on VDD to the follower's output, with INP at 0.5 V and the
reference on the same supply. CMRR is measured in the follower, with one AC source in series
with INP's drive and an equal one between OUT and INN, so that both inputs move together. Both
figures in the table are those of matched devices. Over 100 fixed-seed mismatch samples at tt
the worst PSRR at 1 kHz is 67.7 dB and the worst CMRR 67.5 dB, both against the same 60 dB.
The output range is where the gain-2 output (the product's divider, 2 pF) stays within 0.1 %
of the line fitted over OUT 0.6 to 1.0 V. The wake-up time runs from EN's rising edge, driven
by a kit inverter, to the moment after which the gain-2 output stays within 0.1 % of its final
0.8 V. It includes the reference's start-up, since EN low turns the reference off.

At the thirteen crossings of shrike_cross.toml the same PSRR, CMRR and wake-up benches gave at
least 84.9 dB, 72.3 dB, 78.2 dB and at most 0.96 us (``signoff sim`` on commit 5897daa, outside
CI). There the output range's low end holds only the 0.3 V of row x_out_range_low, not 0.25 V,
and not at fs, 125 C, res and cap low (see Known limits).

The input common-mode range of the follower, where the input pair is saturated by 0.1 V
(headroom bench, follower's input ramped from 0.05 to 0.7 V and read on a 5 mV grid, blocks on
their schematics, the CI run of shrike_margins.toml):

========  ===========  ===========
corner    low (V)      high (V)
========  ===========  ===========
tt        0.05         0.70
ss_cold   0.05         0.65
ss_hot    0.12         0.70
ff_cold   0.05         0.70
ff_hot    0.145        0.70
========  ===========  ===========

A low end of 0.05 V and a high end of 0.70 V are the ends of the ramp.

With EN low the whole macro draws 0.0023 uA at most over the five corners (start-up bench).
The reference starts with EN tied to VDD on supply ramps of 10 us and 1 ms
and after EN is cycled, and its loop settles with no ringing (one crossing of its final supply
current) at every corner.

Layout
~~~~~~

The macro ``shrike_amp`` is the reference placed under the core, within the core's width, and
joined to it (VDD, VSS, EN, ENB and IB) by met4 across a channel between them. It measures
76.21 by 140.56 um (10712 um2) and uses li1 and met1 to met4. Its pins are met3 pads over the
core's spines, labelled in the top cell:

=====  =======================================
pin    centre, um from the lower left corner
=====  =======================================
VDD    4.70, 107.14
VSS    5.80, 61.23
EN     3.60, 97.90
INP    0.30, 80.99
INN    1.40, 86.18
OUT    60.33, 83.91
=====  =======================================

.. image:: shrike_amp_layout.png
   :alt: layout of shrike_amp with its pins

``make gds`` writes the LEF abstract of the macro (build/lef/shrike_amp.lef) and of the divider
(build/lef/shrike_fb.lef): CLASS BLOCK, the cell's size, each pin as the metal under its label
and every other piece of metal as an obstruction. signoff's lef check finds both true of their
layouts. Magic's antenna check (``make antenna``) finds no violation on the reference, the core,
the divider or the macro, nor on the class-AB core and macro (shrike_amp_ab, below).

===========  ==========  ===========  =====================
cell         area (um2)  wiring (fF)  drawn by
===========  ==========  ===========  =====================
shrike_bias  1773        182          layout/shrike_bias.py
shrike_core  7163        1082         layout/shrike_core.py
shrike_fb    333         5.2          layout/shrike_fb.py
shrike_amp   10712       1294         layout/shrike_amp.py
===========  ==========  ===========  =====================

The wiring is the extracted capacitance of each cell's nets, the macro's including its two
blocks. The class-AB cells are listed with the variant.

Every cell passes KLayout's and Magic's DRC and netgen's LVS. The core's Miller capacitor lies
over its current sources, whose wiring stays in met2 and below.

.. image:: shrike_core_layout.png
   :alt: layout of shrike_core

The divider's four res_high_po_0p69 segments lie side by side, R1 outside and R2 inside, so that
a linear gradient moves both halves alike. Over 100 fixed-seed mismatch samples at tt, ss_cold
and ff_hot, with its extracted wiring resistance, FB/OUT stays within 0.533 % of 0.5, against the
0.75 % of its row, with a sigma of 0.20 %.

Open-loop response
~~~~~~~~~~~~~~~~~~

.. image:: bode.png
   :alt: open-loop gain and phase of the unity-gain loop at tt, ss_cold and ff_cold

The loop gain of the unity-gain follower, broken at OUT by Tian's method, at tt and at the
corners of the lowest (ss_cold) and highest (ff_cold) UGB.

Gain-2 step
~~~~~~~~~~~

.. image:: step.png
   :alt: the gain-2 step at tt with the 0.1 % band

INP steps from 0.15 to 0.40 V through 2 kohm with a 1 ns edge, and OUT settles to 0.1 % of
its own final value in 106.8 ns at tt.

Input noise
~~~~~~~~~~~

.. image:: noise.png
   :alt: input noise density at tt and ff_hot

Input-referred noise density of the follower from .noise, at tt and at ff_hot, its worst
corner. The tail runs at 4 x I_B, so gm1 is twice that of the first design, and the white
floor at ff_hot is 27.6 nV/rtHz against 38.9 before (design failures, sections 10 and 16).

The technique and its baseline
------------------------------

A fixed-gate nulling device lets R_Z drift with mobility, threshold and supply, while gm6
follows the bias current. In shrike-amp the replica (M9, Mzr, M6r) carries M6's current
density, so gm(Mzr) tracks gm6 in any inversion and Mz, at the same gate and body voltage,
has gds = gm(Mzr) (W/L)z/(W/L)zr. R_Z gm6 is then (W/L)6/(W/L)z within the slope factor,
3.43, about 15 % over the value that puts the zero on the output pole with C_X of the drawn core,
so that its lead covers the divider's pole at gain 2 (design failures, section 17).

``make baseline`` runs the ac, loop, slew and step benches at the five corners on the product
and on a copy whose nulling device has its gate on VDD (cells/shrike_stage2_fixed.spice, W 4.61
um at L 1.5 um, which gives the product's R_Z of 1.46 kohm at tt), both with the core on its
schematic, and the product's loop bench on the extracted core. The run on commit 67e17d2 gave:

========  ===================  ===================  =====================
corner    product, schematic   product, extracted   fixed gate, schematic
========  ===================  ===================  =====================
tt        78.26 deg            77.33 deg            79.03 deg
ss_cold   80.98                80.09                79.21
ss_hot    74.22                73.55                90.88
ff_cold   74.29                73.09                70.03
ff_hot    81.59                80.44                81.92
spread    7.37                 7.35                 20.85
========  ===================  ===================  =====================

R_Z gm6 in the follower stays between 3.18 (ss_cold) and 3.57 (ss_hot) with the replica and
moves from 2.29 (ff_cold) to 7.40 (ss_hot) with the fixed gate, both on the schematic. The
replica takes 13.5 deg off the spread. At ss_hot the fixed gate's R_Z is twice the product's,
so its zero falls far under the output pole and lifts the phase margin there, at the cost of a
slow doublet. What is left of the product's spread is the MIM capacitor's +-11.5 %, which the
replica cannot follow, against the non-dominant poles.

.. image:: pm_corners.png
   :alt: phase margin over the five corners, product and fixed-gate baseline

The class-AB variant (``make baseline VARIANT=ab``) has a replica of its own, a cascoded copy of
M6's current into M6r and Mzr at M6's density, so that R_Z (gm6 + gm7) is set by device ratios
as R_Z gm6 is in class A. Its fixed-gate copy (cells/shrike_stage2_ab_fixed.spice, Mz 4.54/0.8
with its gate on VDD) has the product's R_Z (gm6 + gm7) of 3.84 at tt. The run on commit
d51f862 gave:

========  ===================  ===================  =====================
corner    product, schematic   product, extracted   fixed gate, schematic
========  ===================  ===================  =====================
tt        73.32 deg            72.28 deg            74.17 deg
ss_cold   75.99                74.85                73.98
ss_hot    69.04                68.24                78.80
ff_cold   69.75                68.77                68.78
ff_hot    76.24                75.17                77.75
spread    7.20                 6.93                 10.02
========  ===================  ===================  =====================

R_Z (gm6 + gm7) in the follower stays between 3.67 (ff_cold) and 4.14 (ss_hot) with the replica
and moves from 2.67 (ff_cold) to 8.05 (ss_hot) with the fixed gate, both on the schematic. As in
class A the fixed gate's large R_Z at ss_hot lifts the phase margin there, with a slow doublet.
Before the variant had its own replica, the class-A replica on I_B left its spread at 16.2 deg
(design failures, section 30).

The model
---------

shrike/model.py is a behavioural model of each macro in its gain-2 loop, whose equations its
docstring gives. The amplifier, from INP - INN to OUT, and the divider, from OUT to FB, are

    A(s) = A0 (1 - s/z) / ((1 + s/p1) (1 + s/p2))        H(s) = beta / (1 + s/pf)

The input reaches the pair late by tau_in. The pair's current saturates at the slew rate of the
edge, SR, with a knee of its own: the dominant node moves at SR sat(GBW e2 / SR), sat(u) = u /
(1 + |u|^n)^(1/n), with e2 the error e = INP + Vos - FB through p2. Slow terms add to the error
what the bias lines (PB, and in the variant VBN and VBP) and node P give while they recover, -
sum of k_i (FB - x_i) with x_i' = (FB - x_i)/tau_i, which the loop carries to OUT as the tail
after the overshoot. In the variant, M7's gate P follows X through the floating control with a
pole of its own, pp; its term has the time constant 1/(2 pi pp) and gives the closed loop that
pole and a zero zp = pp/(1 + k_P) (design review T5). Every parameter comes from block
simulations that its command bench (benches/model.sp and its class-AB copy, through ``python3 -m
shrike.model bench``) runs at the same corner with the extracted reference, core and divider:

- pf from FB over OUT with the divider on the real INN (R1 || R2 with C_INN).
- A0, p1, p2 and z from the gain-2 loop gain T, with pf known. The fit matches 1/(1 + T), the
  function through which the settling error passes, up to 4 times the crossover. The output
  pole and the replica's zero nearly cancel, so p2 stands for what is left near the crossover
  (R_Z C_X and the mirror), and z for the residual lag beyond it.
- tau_in from the phase of the closed loop measured from the input's driver (2 kohm) at 100 to
  300 kHz.
- SR on each edge, the steepest slope of a follower stepping 0.2 to 0.6 V and back into the
  same load, and n, the knee that follows that follower's first 200 ns best.
- pp, in the variant, from P over X: g/(1 + s/pp) fitted up to 4 times the crossover.
- The slow terms' time constants and gains. In class A they fill what the model's linear gain-2
  step lacks of the step of the measured closed loop (its AC response) from 100 to 700 ns. The
  variant's tail is a large-signal one: X dips about 28 mV while OUT slews (tt, design failures,
  section 44), and P follows it and comes back slowly, which the small-signal loop does not show; its terms fill what the model's
  follower step lacks of the transistors' follower step from 60 to 700 ns after the edge.
- Vos, the systematic input offset at INP 0.40 V.
- Input noise density, vn^2 (1 + f_c/f), through the 1 kHz and 100 kHz points of the gain-2
  circuit's .noise (the divider's own noise included).
- The input range, where a follower's slow input ramp (10 mV/us) stays within 5 mV of its
  offset and its supply current within 2 % (a starved tail still follows at DC), and the output
  range, where a gain-2 ramp stays within 5 mV of the model's line. Ramps stand in for DC sweeps
  because under the sign-off's simulator settings every point of a sweep restarts with gmin
  stepping.

The transistor step at gain 2 (0.15 to 0.40 V at INP, as the step bench) is not among them: the
same bench runs it and prints the model's settling time against it. ``signoff sim
signoff/shrike.toml model`` and ``signoff sim signoff/shrike_ab.toml model`` at the five corners
on commit ab2ec70:

shrike_amp:

========  ===========  ============  =======  ========  ======  ======  ======  ======  =========
corner    model (ns)   transistors   error    A0 (dB)   GBW     p2      pf      tau_in  SR +/-
                       (ns)                             (MHz)   (MHz)   (MHz)   (ns)    (V/us)
========  ===========  ============  =======  ========  ======  ======  ======  ======  =========
tt        107.1        106.8         0.33 %   69.9      15.3    65.9    24.8    2.79    12.9/16.0
ss_cold   150.5        148.9         1.10 %   69.0      11.8    48.3    24.4    2.14    7.6/12.0
ss_hot    109.3        111.3         1.72 %   69.4      19.3    77.5    25.2    2.84    20.7/23.6
ff_cold   102.2        102.8         0.59 %   69.9      20.9    61.7    31.0    2.11    14.7/17.6
ff_hot    129.3        131.8         1.87 %   69.0      11.8    70.1    20.0    3.55    11.8/14.1
========  ===========  ============  =======  ========  ======  ======  ======  ======  =========

shrike_amp_ab:

========  ===========  ============  =======  ========  ======  ======  ======  ======  =========
corner    model (ns)   transistors   error    A0 (dB)   GBW     p2      pf      pp      SR +/-
                       (ns)                             (MHz)   (MHz)   (MHz)   (MHz)   (V/us)
========  ===========  ============  =======  ========  ======  ======  ======  ======  =========
tt        105.0        113.9         7.81 %   75.5      15.2    65.8    24.9    0.90    14.4/14.0
ss_cold   140.7        128.4         9.64 %   78.5      11.8    57.1    24.5    0.50    8.9/10.7
ss_hot    102.6        93.9          9.32 %   73.9      19.0    65.8    25.3    1.10    22.5/21.3
ff_cold   82.4         82.0          0.56 %   75.8      20.6    68.6    31.1    1.10    16.5/16.2
ff_hot    123.1        133.7         7.95 %   72.1      11.8    61.4    20.0    0.95    13.2/12.3
========  ===========  ============  =======  ========  ======  ======  ======  ======  =========

Class A's model is within 1.9 % of its transistors at every corner (row model_settling_5pct of
shrike.toml; the specification's row allows 15 %). Before this revision it was within 2.4 to
11.5 %: the divider's pole sat in the forward path, the pair's knee was a fixed tanh, and nothing
followed the tail after the overshoot (design failures, section 43). Its slow terms stay small
(gains under 0.01, time constants 20 to 210 ns).

The variant's model is within 9.7 %: inside the specification's 15 % (row model_settling of
shrike_ab.toml), not inside the 5 % of row model_settling_5pct (a stretch row, pending). It
settles early at tt and ff_hot and late at ss_cold and ss_hot; three attempts are recorded in
design failures, section 44. Node P's pole lies at 0.50 to 1.10 MHz, P moving 3.35 times X at
low frequencies at tt (the second stage's comment has it at about 5 MHz), and the zero that its
term puts lies within 0.6 % of it: a doublet that the closed loop barely sees, while the bias
lines' terms (gains 0.01 to 0.06, time constants 20 to 80 ns) carry the tail. Both models' settled
outputs lie within 0.14 % of 2 x 0.40 V, as do the transistors'. A0 is 3.4 to 3.8 dB (class A)
under the ac bench's because the divider loads OUT and OUT sits at 0.8 V. Output noise from 10
Hz to 100 MHz is 3 to 6 % (class A) and 5 to 9 % (the variant) under the transistors' .noise,
since the model's density is white with a flicker corner while the circuit's rises beyond the
loop's bandwidth.

``make model GAIN=2 VSTEP=0.5 CORNER=ff`` (ff, 1.8 V, 27 C, res and cap typical) runs the
block simulations at that corner first and prints, on commit 8804438:

::

    model.input_v = 0.15 to 0.65 V  (model of shrike_amp, fitted with the core extracted)
    model.settled_v = 1.29937 V  (model of shrike_amp, fitted with the core extracted)
    model.error_mv = -0.6305 mV  (model of shrike_amp, fitted with the core extracted; against 2 x 0.65 V)
    model.error_pct = -0.0485 %  (model of shrike_amp, fitted with the core extracted)
    model.settle_ns = 143.7 ns  (model of shrike_amp, fitted with the core extracted; to 0.1 % of its final value)
    model.out_noise_uv = 221.5 uV  (model of shrike_amp, fitted with the core extracted; rms, 10 Hz to 100 MHz)

``make model VARIANT=ab`` fits the variant's model from its own blocks at tt and prints, on the
same commit:

::

    model.input_v = 0.15 to 0.4 V  (model of shrike_amp_ab, fitted with the core extracted)
    model.settled_v = 0.799966 V  (model of shrike_amp_ab, fitted with the core extracted)
    model.error_mv = -0.034 mV  (model of shrike_amp_ab, fitted with the core extracted; against 2 x 0.4 V)
    model.error_pct = -0.00425 %  (model of shrike_amp_ab, fitted with the core extracted)
    model.settle_ns = 105 ns  (model of shrike_amp_ab, fitted with the core extracted; to 0.1 % of its final value)
    model.out_noise_uv = 303.7 uV  (model of shrike_amp_ab, fitted with the core extracted; rms, 10 Hz to 100 MHz)

GAIN must be 1 or more. A GAIN other than 2 closes the same open loop, measured with the
product's 80 kohm divider, at beta = 1/GAIN, which the command says. A step whose input or
settled output leaves the ranges above is refused with the reason, not answered linearly: at
the same corner, GAIN=4 VSTEP=0.5 gives "the output at 2.597 V lies outside the output range,
0.0441 V to 1.78 V" and exit status 1 (make's 2), on the same commit. make checks VARIANT,
CORNER, VDD, TEMP, GAIN and VSTEP before it builds or simulates anything: ``make model
VARIANT=abc`` stops with one line and exit status 2.

PVT grid
--------

``make grid`` runs the loop and step benches, on the extracted core, at 40 points: processes tt,
ss, ff, sf and fs; res and cap both low and both high; 1.62 and 1.98 V; -40 and 125 C. Each
point is judged by signoff against the same rows as the five corners. The run on commit 67e17d2
took 13.8 minutes. Every row holds at every point except low_end_loop_gain, the loop gain at
gain 2 with INP at 0.15 V (at least 40 dB), at three points:

==================  =======  ==========  ======  =======  ==============  ============
point               process  res, cap    VDD     temp     loop gain       output error
==================  =======  ==========  ======  =======  ==============  ============
fs_low_1v62_hot     fs       low         1.62 V  125 C    33.72 dB        0.075 %
fs_low_1v98_hot     fs       low         1.98    125      39.69           0.091 %
fs_high_1v62_hot    fs       high        1.62    125      35.59           0.667 %
==================  =======  ==========  ======  =======  ==============  ============

Over the grid, UGB runs from 10.71 MHz (fs_high_1v62_hot) to 21.27 MHz, phase margin from
72.87 to 80.76 deg (a spread of 7.89 deg), gain-2 phase margin from 60.22 deg, and settling
from 89.9 to 153.5 ns. The command writes the table of every point and figure to
build/grid/grid.md.

shrike_amp_ab: the class-AB variant
-----------------------------------

``shrike_amp_ab`` (cells/shrike_amp_ab.spice) has shrike_amp's pins and uses the same
reference; its core has a first stage with class A's devices (shrike_pair_ab), a class-AB second
stage (shrike_stage2_ab) for loads of 2 kohm and more to a mid-supply rail, and a replica of its
own (shrike_replica_ab). Its core is drawn, and every figure of this section is of the extracted
reference, core and divider, from ``signoff run`` of signoff/shrike_ab.toml (SIGNOFF PASS),
shrike_ab_cross.toml (SIGNOFF OPEN), shrike_core_ab.toml and shrike_amp_ab.toml (both SIGNOFF
PASS) on commit d51f862, except the headroom and tracking rows. Those read devices by name and
stay on the schematic core in shrike_ab_margins.toml (SIGNOFF PASS, same commit).

M6 (nfet_01v8_lvt, 210/0.8) sinks and M7 (pfet_01v8_lvt, 432/1.5) sources; their gates are X,
the pair's output, and P. Between them a floating control, MABn and MABp in parallel with I_B
through them from M10 into P and out of X through M11, holds Vgs6 + Vsg7 near its quiescent
sum, so that one side turns down as the other drives. Two translinear loops set the quiescent
current I_q from I_B whatever VDD is: VBN is the Vgs of an M6 copy and of an MABn copy, VBP is
VDD less the Vsg of an M7 copy and of an MABp copy. MABp and MBP2 each sit in an n-well on their
own source. Cc (2.18 pF) and the triode Mz run from OUT to X as in class A. Mz's gate comes
from a replica whose current is a cascoded copy of M6's, so that its node R sits on X at every
corner, with or without load. A 3 pF MIM from P to VDD places the pole at P under UGB at the
corners where UGB is highest. With EN low M7's source is cut by a standard-Vt switch, P, VBN, the
NMOS bias line and OUT go to VSS and VBP to VDD.

=======================  =========  ===============  ============================================
device                   W/L (um)   at tt            role
=======================  =========  ===============  ============================================
M6                       210/0.8    146 uA           sinks; gate X, on the mirror's D1
M7                       432/1.5    146 uA           sources; gate P, source through M7S
MABn, MABp               4/1,       about 7, 2.5 uA  floating control between P and X
                         216/0.75
M10, M11                 40/2,      I_B              I_AB into P and out of X
                         40/8
MBN1, MBN2               2.85/0.8,  I_B/4            VBN: the NMOS loop, which leads
                         2/1
MBP1, MBP2               7/1.5,     I_B/8            VBP: the PMOS loop
                         54/0.75
M6c, MCS; MPA, MPZ       5/0.8;     3.5 uA           replica: a copy of one of M6's fingers,
                         10/2                        cascoded, mirrored into the stack
M6r, Mzr                 5/0.8      3.5 uA           replica stack at M6's density; VZ to Mz
Cc, Mz                   33 x 33,   R_Z (gm6+gm7)    compensation; aim 3.91
                         85/0.8     3.85
CP                       38.7 x     3 pF             pole at P, to VDD
                         38.7
M7S                      200/0.3    switch           cuts M7's source with EN low
=======================  =========  ===============  ============================================

The variant's rows at the five corners (2 pF unless a load is named). The last eight lines are
of the schematic core (shrike_ab_margins.toml):

==========================================  =======  =======  =======  =======  =======  =============
parameter                                   tt       ss_cold  ss_hot   ff_cold  ff_hot   limit
==========================================  =======  =======  =======  =======  =======  =============
open-loop DC gain (dB)                      75.97    78.34    75.02    76.00    73.10    >= 66
unity-gain bandwidth (MHz)                  14.69    11.34    18.25    19.60    11.57    >= 10
phase margin, follower (deg)                72.28    74.85    68.24    68.77    75.17    >= 55
slew rate, rising (V/us)                    13.46    8.48     21.13    15.85    11.66    >= 5
slew rate, falling (V/us)                   13.18    8.17     19.82    15.70    11.43    >= 5
input offset sigma, 100 samples (mV)        1.65     1.66     1.65     1.63     1.64     <= 3
gain-2 settling, 0.15 to 0.40 V (ns)        113.9    128.3    93.9     82.0     133.7    <= 500
supply current, gain 2 (uA)                 250.4                                        <= 280
reference current after start-up (uA)       10.01    6.51     15.27    10.19    10.16    >= 1
UGB, 2 kohm with 2 pF (MHz)                 13.22    10.06    15.82    18.32    10.44    >= 10
phase margin, 2 kohm with 2 pF (deg)        77.8     80.8     75.4     74.2     79.6     >= 55
THD, gain 2, 0.6 V pp, 10 kHz, 2 kohm (dB)  -64.04   -60.57   -64.94   -67.81   -60.54   <= -60
open-loop DC gain, 10 kohm (dB)             65.02    64.50    65.16    66.02    62.53    >= 60
output low end, gain -2, 10 kohm (V)        0.075    0.084    0.090    0.066    0.092    <= 0.25
VDD less output high end, same (V)          0.009    0.011    0.014    0.007    0.009    <= 0.25
output current sourced, OUT VDD-0.3 V (mA)  3.88     3.11     2.61     5.62     4.17     >= 0.5
output current sunk, OUT 0.3 V (mA)         10.54    16.03    6.23     16.36    5.87     >= 0.5
supply current, EN low (uA)                 0.0010   0.0006   0.0027   0.0009   0.0211   <= 1
OUT, EN low (mV)                            0.0003   0.0003   0.0001   0.0002   -0.0027  <= 50
quiescent current of M6 and M7 (uA)         146.2    84.2     207.5    153.7    178.6    0.5 to 2 x tt
VBP (V)                                     0.906    0.355    0.848    0.994    1.587    >= 0.2
VBP less MNV's Vds,sat (V)                  0.785    0.276    0.657    0.899    1.426    >= 0.1
P - X (V)                                   0.683    0.301    0.550    0.807    1.151    >= 0.2
R_Z (gm6 + gm7), follower                   3.85     4.06     4.14     3.67     3.76     aim 3.91 +-10 %
X - R (mV)                                  0.42     2.30     0.87     0.15     -1.85
X - D1 (mV)                                 -4.60    -0.57    -18.58   -0.95    -1.51    +-5 at tt
==========================================  =======  =======  =======  =======  =======  =============

The phase-margin spread with 2 pF is 6.93 deg (goal of shrike_ab.toml, at most 8). Each row of
the specification with 2 pF is met 10 % inside its limit, and the supply 10 % under 280 uA.
Three of the variant's own rows are not: THD into 2 kohm (-60.54 dB against -63 dB, 3 dB
inside its row), the gain into 10 kohm (62.53 dB against 63 dB) and the UGB with 2 kohm (10.06
MHz against 11 MHz); each stands in signoff/pending (design failures, sections 32, 33 and 40).
The THD rerun at half the step and a tenth of reltol moves the harmonics by -134.5 dB at worst
against the fundamental (ss_cold). The quiescent current at ss_cold and ss_hot is 0.576 and
1.419 of its tt value. The output range is that of the inverting gain -2 with INP at 0.45 V:
OUT within 1 % of its line. The drive rows hold OUT at 0.3 V from a rail with the inputs
overdriven by 100 mV. The EN-low rows are the larger of two followers at INP 0.2 V and 0.6 V. A
planted slip in the floating control (MABn's gate on the midpoint of the VBN stack) leaves X
50 mV under D1 at tt and is caught by the row d1_balance.

On the extracted macro itself (shrike_amp_ab.toml, its reference and core in one extraction)
THD into 2 kohm at gain 2 is -64.04 dB at tt, -60.57 dB at ss_cold and -60.54 dB at ff_hot.

At the thirteen crossings of shrike_cross.toml (shrike_ab_cross.toml) the follower with 2 pF
crosses over at 10.65 MHz at worst with 68.2 deg of phase margin at worst, the 10 kohm gain is
60.64 dB at worst, drive 2.52 mA sourced and 3.86 mA sunk, and EN low 0.054 uA and 0.0006 mV.
On the schematic core (shrike_ab_margins.toml) R_Z (gm6 + gm7) stays within 7.8 % of its aim,
VBP is 0.248 V at worst (0.170 V over MNV's Vds,sat, both 10 % over their rows) and P - X
0.261 V. The heavy-load UGB is under the row's 10 MHz at three crossings, 9.38 MHz at ff, 125 C,
1.62 V with res and cap high at worst (see Known limits); its PM is 74.3 deg at worst.

Layout of the variant
~~~~~~~~~~~~~~~~~~~~~

``layout/shrike_core_ab.py`` draws the core in one column of rows: the switches with the NMOS
loop's stack (MABn beside MBN2), M6 in one row of 42 equal fingers with M6c and MCS continuing
its diffusion and M6r at its end, the mirror interdigitated and the current sinks over the
substrate; the pair in common centroid, the current sources with the replica's mirror, and M7 in
two rows of 24 fingers with M7S at their ends in the n-well; MBP1 and the pull-ups on top, and
MBP2 beside MABp in n-wells of their own sources above them. The pair, the mirror, M6 and M7 have
end dummies. Mz and Mzr sit in isolated p-wells tied to their sources, beside the pair. The
spines run over the rows on the left. CP lies over the substrate rows and Cc over the output
rows, both MIM on met3 and met4, whose wiring stays in met2 and below.
``layout/shrike_amp_ab.py`` places the reference under the core as shrike_amp does, with the
same met3 pins, and ``make gds`` writes its LEF abstract (build/lef/shrike_amp_ab.lef).

==============  ==========  ===========  ========================
cell            area (um2)  wiring (fF)  drawn by
==============  ==========  ===========  ========================
shrike_core_ab  8826        1832         layout/shrike_core_ab.py
shrike_amp_ab   11770       2040         layout/shrike_amp_ab.py
==============  ==========  ===========  ========================

shrike_amp_ab measures 63.23 by 186.16 um. Both cells pass KLayout's and Magic's DRC, netgen's
LVS and Magic's antenna check (no violation). A planted slip in the drawing script (MABn's
drain on VBN) is caught by lvs. The pins, um from the lower left corner:

=====  ============
pin    centre
=====  ============
VDD    6.72, 107.63
VSS    2.19, 69.36
EN     17.23, 116.89
INP    3.29, 97.23
INN    22.59, 102.43
OUT    10.02, 101.43
=====  ============

.. image:: shrike_amp_ab_layout.png
   :alt: layout of shrike_amp_ab with its pins

.. image:: shrike_core_ab_layout.png
   :alt: layout of shrike_core_ab

What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~

Each row's worst figure on the schematic core with its estimated wire loads (the CI run of
commit 4ead916) and on the extracted core (commit d51f862). The drawn core runs about 5 % less
current through each of its one-finger devices than the schematic's nf devices at the same bias,
which took 10 uA off the supply and 0.8 dB off THD at ss_cold; MBN1 at 2.85 um in place of 3.1
restored both (design failures, sections 39 and 40), and the extracted column carries that
change. The phase margin rose with the estimated wire loads gone: the schematic core without
them gives 69.04 deg at ss_hot (``make baseline VARIANT=ab`` on commit d51f862) against 66.26 deg
with them. The settling time fell from 202.7 to 133.7 ns at worst; what moved it was not
separated.

.. include:: ab_extraction.rst

Into resistive loads, beside the class-A macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same THD deck at gain 2 (0.6 V pp at 10 kHz at OUT, INP 0.425 V +- 0.15 V through 2 kohm)
on both macros, each load to mid-supply in parallel with 2 pF, and the same drive deck, both
cores as drawn and extracted (``make ab-load``, doc/ab_compare.toml). The class-A macro's output clips where the load asks for more than M7's
quiescent current, which its smaller fundamental shows.

.. include:: ab_load.rst

.. image:: thd_load.png

Load capacitance
----------------

Both macros are compensated for 2 pF. The follower's loop gain (benches/loop_cl.sp and its
class-AB copy: Tian's method at OUT, INP at 0.5 V through 2 kohm, EN through 5 kohm) is run with
the load capacitance from 0.5 to 20 pF at the five corners, every block extracted. ``make
cl-load`` runs it through doc/cl_load.toml and writes the tables and the plot below; the figures
of this section are from its run on commit 0173677. The largest load at which the phase margin
holds 45 or 55 deg is interpolated linearly in log CL between the two measured loads around it.
The same bench at every load but 2 pF gives the stretch rows cl_pm45, cl_pm55 and cl_ugb of
signoff/shrike_cl.toml and signoff/shrike_ab_cl.toml, whose binding rows hold the
specification's phase margin and UGB at 2 pF (both SIGNOFF PASS on commit 6e24c5c, with the
same figures).

.. include:: cl_load.rst

.. image:: cl_load.png
   :alt: phase margin and UGB of both followers against load capacitance, each at its worst corner

The phase margin falls steadily with the load at every corner. It is lowest at ff_cold and ss_hot,
the corners of the highest UGB: class A's at ff_cold, the variant's at ss_hot, 0.1 deg under its
ff_cold figure. Class A keeps 45 deg up to 13.9 pF and 55 deg up to 7.9 pF at ff_cold (18.7 and
10.8 pF at tt). The variant keeps 45 deg up to 18.9 pF and 55 deg up to 8.1 pF at ss_hot, and 45
deg at 20 pF at tt, ss_cold and ff_hot. UGB stays above 10 MHz up to 10 pF at every corner for
class A (10.27 MHz at ss_cold) and up to 7 pF for the variant (10.46 MHz at ss_cold, 9.89 MHz at 10
pF).

The replica sets R_Z gm (gm6 for class A, gm6 + gm7 for the variant) for 2 pF. The zero sits on
the output pole when R_Z gm = 1 + (CL + C_X)/Cc + C_X CL/Cc^2 (design review R8), so with R_Z gm
fixed the ratio z/p2 = (Cc (CL + C_X) + C_X CL)/((R_Z gm - 1) Cc^2) rises linearly with the load.
The second table gives that ratio at 2 pF and the loads over which the zero lies within 20 % of
the output pole (z/p2 from 0.8 to 1.2), with CL the whole load on OUT, the external load plus the
core's own C_O. Its inputs come from the same ``make cl-load`` run:

- R_Z gm (gm over the gds of Mz), gm and Cc (the kit's MIM value at the corner) are read from
  the operating point of the follower on the schematic cores (benches/zero_op.sp and
  benches/ab/zero_op.sp), since these benches read devices by name.
- C_X and C_O, the capacitances from X and from OUT to AC ground, are the devices' part from the
  same operating point plus the wiring of X and of OUT in the extracted core of the loop run. The
  devices on X are M6's gate without its drain side, the drains of the pair, the mirror and the
  disable switch, and Mz's channel to its gate, with M6c's gate, M11's drain and the floating
  control's terminals in the variant. The devices on OUT are the drains of M6, M7 and the
  disable switch.
- The extracted wiring from Y to OUT, beside the MIM, is added to Cc.

Capacitance between X, Y and OUT acts in the Cc and R_Z branch and is left out of C_X and C_O,
and so is M1's gate on INN, whose source follows the input.

In class A the zero stays within 20 % of the output pole from 1.8 to 3.4 pF at tt, and the band
moves from 1.3 to 2.6 pF at ff_cold to 2.4 to 4.3 pF at ff_hot, with Cc's corner. Under the band
the zero lies under the pole and its lead lifts the phase margin, to 79.3 to 85.4 deg at 0.5 pF.
Beyond it the output pole lies further under the zero, and the phase margin falls by 10.8 to 11.6
deg for each doubling of the load, from 69.5 to 74.7 deg at the band's top to 38.8 to 47.9 deg at
20 pF. At 20 pF, where the output pole lies well under the zero, the pole fitted to the loop trace
by the loop extractor is within 13 % of the expression's at every corner (12.1 against 11.3 MHz at
tt), which checks the expression's inputs.

For the variant the expression with gm6 + gm7 gives a band of 1.8 to 3.4 pF at tt (1.2 to 2.5 pF at
ff_cold, 2.5 to 4.5 pF at ss_cold). It places the output pole at 20 pF 1.6 times above the fitted
one (20.6 against 12.9 MHz at tt), because CP slows M7's share of the output gm above about 5 MHz
(the second stage's design), so the variant's band is an estimate only. Its phase margin falls by
7.5 to 8.7 deg for each doubling beyond the band, to 44.4 to 53.7 deg at 20 pF.

Known limits
------------

- At fs (slow PMOS, fast NMOS) and 125 C the input pair leaves saturation at INP 0.15 V, the
  gain-2 step's start: loop gain falls to 34 to 40 dB, and the pair is saturated by 0.1 V only
  from INP 0.355 V (0.295 V at 1.98 V). The output still follows within 0.67 % there, and the
  gain-2 output stays within 0.1 % of its line only from 0.346 V (0.308 V at 1.98 V). Four
  attempts are recorded in design failures, section 8.
- The open-loop gain falls under the specification's 66 dB at low output levels, both in the
  follower near the bottom of the input range and with the divider as load: 59.5 dB at OUT
  0.3 V at ff_hot (loop gain 53.5 dB at gain 2 with INP 0.15 V, plus the divider's 6.0 dB).
- At gain 2, R_Z gm6 falls to 2.41 at ss_cold (target 3.43; shrike_margins.toml, schematic),
  since the divider takes current from M6. The gain-2 phase margin stays at 61.2 deg or more.
- The PSRR and CMRR rows of the five corners are without mismatch. Their worst over 100
  mismatch samples, at tt only, is 67.8 dB each.
- Both macros are compensated for 2 pF. With 20 pF class A's phase margin falls to 38.8 deg
  at ff_cold and the variant's to 44.4 deg at ss_hot, and the UGB of both to 8.3 to 8.7 MHz at
  ss_cold (Load capacitance; signoff/pending).
- Density rules are not run: the macro is not a finished tile, and the chip's fill covers it.
- The route between the macro and the divider (FB to INN and OUT to R1) is the user's and lies in
  neither extraction; the benches carry it as 32 fF on FB and 20 fF on OUT.
- shrike_amp_ab with 2 kohm and 2 pF crosses over at 9.38 MHz at ff, 125 C, 1.62 V, 9.48 MHz at
  fs, -40 C, 1.62 V and 9.78 MHz at ss, 125 C, 1.62 V, each with res and cap high, under its
  10 MHz row; a smaller Cc would meet it but widens the phase-margin spread with 2 pF past 8 deg
  (signoff/pending; design failures, sections 32 and 42).
- shrike_amp_ab's THD into 2 kohm is 0.54 dB inside the -60 dB row at ff_hot and 0.57 dB at
  ss_cold, and its gain into 10 kohm 2.5 dB above the 60 dB row at ff_hot.
- The headroom and tracking rows of shrike_amp_ab are of its schematic core, since their benches
  read devices by name.
- shrike_amp_ab's model settles within 9.64 % of its transistors at worst (ss_cold), inside the
  specification's 15 % but not the 5 % of its stretch row; class A's is within 1.87 % (The model;
  design failures, section 44).
