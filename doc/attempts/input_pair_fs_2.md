# Input pair at fs, 125 C and 1.62 V, attempt 2 (M6 wider at the same L)

The input pair leaves saturation at fs, 125 C and 1.62 V with res and cap low because X, which
sits at Vgs6, is high there. A lower Vgs6 was sought from a wider M6.

M6 was widened to 144/1.5 at its L, on the schematic of commit ea3c9a4. `signoff sim` of the loop
and headroom benches ran at the limits' five corners and at the crossing. Vgs6 fell, but C_X
doubled with M6's gate and the phase margin fell to 53.7 deg against the specification's 55, so
the size was not kept.
