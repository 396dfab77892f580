# Heavy-load UGB of shrike_amp_ab at the crossings, attempt 3 (R_Z that rises under load)

When M6 sinks the 2 kohm load, the replica, a copy of M6, lowers R_Z with gm6, and the loop gain
above the zero falls sooner. A copy of M7 (gate on P, source on VS7) was added to the replica's
stack in parallel with its PMOS mirror, carrying 30 % and then 50 % of the stack's current at
rest, so that R_Z rises as M7 backs off. On the schematic of commit 41c7157, `signoff sim` of the
heavy-load loop bench gave 9.61 and 9.58 MHz at ff, 125 C, 1.62 V with res and cap high, no better
than 9.67, while R_Z (gm6 + gm7) spread from 3.31 to 4.02 and from 3.11 to 3.94 over seven corners
in place of 3.67 to 4.13. Not kept.
