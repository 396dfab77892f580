# Input pair at fs, 125 C and 1.62 V, attempt 3 (M6 at a shorter L and a higher W/L)

M6 was given a shorter L and a higher W/L at about the same gate area, so that Vgs6, and with it
X, would fall without the gate capacitance that attempt 2 added. The mirror and the replica were
kept at M6's current density. Each size ran through `signoff sim` of the loop and headroom benches
at the limits' five corners and at fs, 125 C and 1.62 V with res and cap low, on the schematic.

| M6 W/L (um) | pair saturated by 0.1 V from INP | gain-2 loop gain at INP 0.15 V |
|---|---|---|
| 108/1 | 0.38 V | |
| 150/0.8 | 0.345 V | 36.8 dB |
| 200/0.8 | 0.32 V | 39.2 dB |
| 240/0.8 | | 40.6 dB |

The first three ran on the schematic of commit ea3c9a4. 240/0.8 (commit 9d6f67d) ran on the
schematic of commit 484184d with M6, the mirror, the replica and Mz resized. It met 40 dB at the
crossing but left a phase margin of 59.9 deg at ss_hot, too little for the extraction to take, so
150/0.8 was kept.
