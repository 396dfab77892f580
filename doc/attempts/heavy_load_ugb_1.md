# Heavy-load UGB of shrike_amp_ab at the crossings, attempt 1 (a smaller Cc)

With Cc at 2.18 pF (33 x 33 um), the follower with 2 kohm to mid-supply and 2 pF crosses over at
9.67 MHz at ff, 125 C, 1.62 V with res and cap high, and at 9.75 MHz at fs, -40 C, 1.62 V with
res and cap high, against the 10 MHz of row x_ugb_heavy. Both are corners of least bias current
at the low supply, where the second stage's gain into 2 kohm falls to about 18.5 dB.

Cc was cut to 2.10 pF (32.4 x 32.4 um) on the schematic of commit 41c7157, with nothing else
changed. `signoff sim` of the heavy-load loop bench at the two crossings gave 9.98 and 10.07 MHz,
still under 10 MHz at the first, while the loop bench at the limits' five corners gave a phase-margin
spread with 2 pF of 8.26 deg, over the 8 deg goal of shrike_ab.toml. Not kept.
