shrike-amp datasheet
====================

shrike-amp is a two-stage Miller operational amplifier macro for SKY130 mixed-signal chips, on
1.8 V devices. It is meant as the general-purpose on-chip amplifier for filters, buffers and
converter drivers. A PMOS-input pair with an NMOS mirror drives an NMOS common-source second
stage, compensated by a MIM capacitor Cc (1.09 pF) in series with a triode NMOS nulling device.
The nulling device's gate comes from a replica of the second stage, so that R_Z gm6 is set by
device ratios and the compensation zero stays on the output pole over process, supply and
temperature. A beta-multiplier reference on res_high_po, with its own start-up circuit, biases
both stages. There is no trim and no logic. The enable is a pin.

Unless stated otherwise, every figure comes from the whole sign-off run of ``.ci/run`` (``make
test``) on commit 34cdd16, with the core (both stages, the nulling device and the replica)
simulated from Magic's extraction of its layout (capacitance only) and the reference and the
feedback divider on their schematics. "Five corners" are those of the specification's limits:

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
output, gain 2                 0.3 to 1.3 V for the figures below
=============================  ===========================================================

Electrical characteristics
--------------------------

Minimum, tt and maximum over the five corners, 2 pF load. The worst corner is named where the
limit is one-sided.

========================================  ======  ======  ======  ==============  =============
parameter                                 min     tt      max     limit           worst corner
========================================  ======  ======  ======  ==============  =============
open-loop DC gain (dB)                    72.59   73.33   73.33   >= 66           ff_hot
unity-gain bandwidth (MHz)                11.78   15.19   20.19   >= 10           ss_cold
phase margin, follower (deg)              67.71   72.35   75.66   >= 55           ss_hot
phase margin, gain 2 (deg)                61.81   66.46   70.14   >= 55           ss_hot
slew rate, rising (V/us)                  7.84    13.08   20.96   >= 5            ss_cold
slew rate, falling (V/us)                 8.59    13.54   20.45   >= 5            ss_cold
input offset sigma, 100 samples (mV)      2.01    2.04    2.04    <= 3            ff_hot
gain-2 settling, 0.15 to 0.40 V (ns)      80.2    103.2   123.1   <= 500          ff_hot
supply current, gain 2 (uA)                       180.2           <= 280          tt only
reference current after start-up (uA)     6.50    10.00   15.25   >= 1            ss_cold
input noise at 100 kHz (nV/rtHz)          23.7    30.3    38.9    <= 30 stretch   ff_hot
loop gain at gain 2, INP 0.15 V (dB)      54.1    60.8    61.9    >= 40           ff_hot
gain-2 output error at INP 0.15 V (%)     0.044   0.046   0.107   <= 1            ss_cold
========================================  ======  ======  ======  ==============  =============

The phase-margin spread over the five corners is 7.95 deg (75.66 deg at ss_cold less 67.71 deg
at ss_hot), within the specification's stretch target of 8 deg. Input noise misses its
stretch target of 30 nV/rtHz at tt, ss_hot and ff_hot. The offset sigma is of the extracted
core's devices with the kit's mismatch, 100 fixed-seed samples a corner.

With EN low the whole macro draws 0.0023 uA at most over the five corners (start-up bench).
The reference starts with EN tied to VDD on supply ramps of 10 us and 1 ms
and after EN is cycled, and settles with no ringing (one crossing of its final value) at every
corner.

The core measures 8385 um2 and carries 888 fF of extracted wiring capacitance. It passes
KLayout's and Magic's DRC and netgen's LVS.

.. image:: shrike_core_layout.png
   :alt: layout of shrike_core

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
its own final value in 103.2 ns at tt.

Input noise
~~~~~~~~~~~

.. image:: noise.png
   :alt: input noise density at tt and ff_hot

Input-referred noise density of the follower from .noise, at tt and at ff_hot, its worst
corner. The mirror's thermal noise, at gm3 near 1.5 gm1, holds it over 30 nV/rtHz at the hot
corners (design failures, section 10).

The technique and its baseline
------------------------------

A fixed-gate nulling device lets R_Z drift with mobility, threshold and supply, while gm6
follows the bias current. In shrike-amp the replica (M9, Mzr, M6r) carries M6's current
density, so gm(Mzr) tracks gm6 in any inversion and Mz, at the same gate and body voltage,
has gds = gm(Mzr) (W/L)z/(W/L)zr. R_Z gm6 is then (W/L)6/(W/L)z within the slope factor,
aimed at 4.41 so that the zero sits on the output pole with C_X of the drawn core.

``make baseline`` runs the ac, loop, slew and step benches at the five corners on the product
and on a copy whose nulling device has its gate on VDD (cells/shrike_stage2_fixed.spice, W 3.58
um at L 1.5 um, which gives the product's R_Z of 1.97 kohm at tt), both with the core on its
schematic, and the product's loop bench on the extracted core. The run on commit 0eefe34 gave:

========  ===================  ===================  =====================
corner    product, schematic   product, extracted   fixed gate, schematic
========  ===================  ===================  =====================
tt        72.99 deg            72.35 deg            73.58 deg
ss_cold   76.41                75.66                75.28
ss_hot    68.15                67.71                79.54
ff_cold   69.09                68.21                66.50
ff_hot    76.37                75.42                76.37
spread    8.26                 7.95                 13.05
========  ===================  ===================  =====================

R_Z gm6 in the follower stays between 4.34 (ss_cold) and 4.78 (ss_hot) with the replica and
moves from 3.08 (ff_cold) to 9.93 (ss_hot) with the fixed gate, both on the schematic. The
replica takes 4.8 deg off the spread. What is left is the MIM capacitor's +-11.5 %, which the
replica cannot follow, against the non-dominant poles.

.. image:: pm_corners.png
   :alt: phase margin over the five corners, product and fixed-gate baseline

The model
---------

shrike/model.py is a behavioural model of the amplifier in its gain-2 loop. Its open loop is

    A(s) = A0 (1 - s/z) / ((1 + s/p1) (1 + s/p2))

and the loop closes at beta = FB/OUT of the divider. The pair's current saturates as in weak
inversion, so the dominant node moves at SR tanh(GBW e / SR), with SR the rising or the falling
slew rate and e = INP + Vos - beta OUT the error. Its parameters come from block simulations
that its command bench (benches/model.sp, through ``python3 -m shrike.model bench``) runs at the
same corner with the bias, the extracted core and the divider:

- A0, p1, p2 and z from the gain-2 loop gain T, with the divider driving the real INN, so the
  pole of R1 || R2 with C_INN is in it. The fit matches 1/(1 + T), the function through which
  the settling error passes, up to 4 times the crossover. The output pole and the replica's
  zero nearly cancel, so p2 stands for what is left near the crossover (R_Z C_X, the mirror and
  the divider's pole), and z for the residual lag beyond it.
- SR on each edge, the steepest slope of a follower stepping 0.2 to 0.6 V and back into the
  same load.
- Vos, the systematic input offset at INP 0.40 V.
- Input noise density, vn^2 (1 + f_c/f), through the 1 kHz and 100 kHz points of the gain-2
  circuit's .noise (the divider's own noise included).
- The input range, where a follower sweep stays within 5 mV of its offset and its supply
  current within 2 % (a starved tail still follows at DC), and the output range, where the
  gain-2 sweep stays within 5 mV of the model's line.

The same bench runs the transistor step (as the step bench) and prints the model's settling
time against it. The CI run on commit 34cdd16:

========  ===========  ============  =======  ========  ======  ======  =========  =========
corner    model (ns)   transistors   error    A0 (dB)   GBW     p2      z          SR +/-
                       (ns)                             (MHz)   (MHz)   (MHz)      (V/us)
========  ===========  ============  =======  ========  ======  ======  =========  =========
tt        112.0        103.2         8.5 %    70.3      15.8    24.1    67.3       13.8/16.1
ss_cold   116.3        109.7         6.0 %    69.4      12.2    22.2    64.5       8.1/11.9
ss_hot    106.6        97.9          8.8 %    69.8      19.9    25.0    67.3       22.3/23.7
ff_cold   88.3         80.2          10.2 %   70.3      21.5    27.9    77.2       15.7/18.0
ff_hot    134.4        123.1         9.2 %    69.4      12.1    20.8    59.7       12.7/14.0
========  ===========  ============  =======  ========  ======  ======  =========  =========

The model's error stays within the specification's 15 % at every corner. It settles 6 to 10 %
later than the transistors because the tanh transfer leaves it a little slower out of the slew
than the pair. Its settled output lies within 0.054 % of 2 x 0.40 V at every corner, as do the
transistors'. A0 is 3.0 to 3.4 dB under the ac bench's because the divider loads OUT and OUT
sits at 0.8 V. Its output noise from 10 Hz to 100 MHz is 200 to 337 uV rms against 224 to
382 uV from the transistors' .noise, 10 to 12 % low, since the model's density is white with a
flicker corner while the circuit's rises beyond the loop's bandwidth.

``make model GAIN=2 VSTEP=0.5 CORNER=ff`` (ff, 1.8 V, 27 C, res and cap typical) runs the
block simulations at that corner first and prints, on commit f99c8a3:

::

    model.input_v = 0.15 to 0.65 V  (model, fitted with the core extracted)
    model.settled_v = 1.29941 V  (model, fitted with the core extracted)
    model.error_mv = -0.5868 mV  (model, fitted with the core extracted; against 2 x 0.65 V)
    model.error_pct = -0.04514 %  (model, fitted with the core extracted)
    model.settle_ns = 146.5 ns  (model, fitted with the core extracted; to 0.1 % of its final value)
    model.out_noise_uv = 260.5 uV  (model, fitted with the core extracted; rms, 10 Hz to 100 MHz)

GAIN must be 1 or more. A GAIN other than 2 closes the same open loop, measured with the
product's 80 kohm divider, at beta = 1/GAIN, which the command says. A step whose input or
settled output leaves the ranges above is refused with the reason, not answered linearly: at
the same corner, GAIN=4 VSTEP=0.5 gives "the output at 2.597 V lies outside the output range,
0.0445 V to 1.76 V" and exit status 1.

PVT grid
--------

``make grid`` runs the loop and step benches, on the extracted core, at 40 points: processes tt,
ss, ff, sf and fs; res and cap both low and both high; 1.62 and 1.98 V; -40 and 125 C. Each
point is judged by signoff against the same rows as the five corners. The run on commit 0eefe34
took 9 minutes. Every row holds at every point except low_end_loop_gain, the loop gain at gain
2 with INP at 0.15 V (at least 40 dB), at two points:

==================  =======  ==========  ======  =======  ==============  ============
point               process  res, cap    VDD     temp     loop gain       output error
==================  =======  ==========  ======  =======  ==============  ============
fs_low_1v62_hot     fs       low         1.62 V  125 C    33.95 dB        0.112 %
fs_high_1v62_hot    fs       high        1.62    125      35.81           0.736 %
==================  =======  ==========  ======  =======  ==============  ============

Over the grid, UGB runs from 10.88 MHz (fs_high_1v62_hot) to 21.51 MHz, phase margin from
67.47 to 75.90 deg (a spread of 8.43 deg, over the 8 deg target that the specification sets on
the five corners), gain-2 phase margin from 61.01 deg, and settling from 76.4 to 127.9 ns.
The command writes the table of every point and figure to build/grid/grid.md.

Known limits
------------

- At fs (slow PMOS, fast NMOS), 125 C and 1.62 V the input pair leaves saturation at INP
  0.15 V, the gain-2 step's start: loop gain falls to 34 to 36 dB, and the pair is saturated
  by 0.1 V only from INP 0.35 V (0.285 V at 1.98 V). The output still follows within 0.74 %
  there. Four attempts are recorded in design failures, section 8.
- The open-loop gain falls at low output levels with the divider as load: 60.1 dB at OUT 0.3
  V at ff_hot (loop gain 54.1 dB at gain 2 with INP 0.15 V, plus the divider's 6.0 dB).
- At gain 2, R_Z gm6 falls to 3.26 at ss_cold (target 4.41; shrike_margins.toml, schematic),
  since the divider takes current from M6. The gain-2 phase margin stays at 61.8 deg or more.
- Input noise misses its stretch target at three corners (38.9 nV/rtHz at ff_hot).
- The reference and the divider are not drawn, so their layout is not checked, nor antenna
  and density rules.
