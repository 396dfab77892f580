# Heavy-load UGB of shrike_amp_ab at the crossings, attempt 2 (a wider M7)

M7 was widened from 432 to 576 um at L 1.5, with MBP1 at 9.33 um so that the PMOS loop's aim
held, and Cc cut to 2.10 pF, on the schematic of commit 41c7157. The wider M7 adds gm7 and gate
capacitance at P. `signoff sim` of the heavy-load loop bench gave 10.02 MHz at ff, 125 C, 1.62 V
and 10.08 MHz at fs, -40 C, 1.62 V (both with res and cap high), which meets row x_ugb_heavy by
0.2 %, but the phase-margin spread with 2 pF over the limits' five corners was 8.28 deg, over the
8 deg goal. Not kept.
