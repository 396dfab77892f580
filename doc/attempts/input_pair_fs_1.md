# Input pair at fs, 125 C and 1.62 V, attempt 1 (the pair in stronger inversion)

At fs, 125 C and 1.62 V with res and cap low, M2 stays saturated only while INP is at least
V(X) - |Vtp| + Vdsat, and V(X) is Vgs6. Before this attempt the gain-2 loop gain at INP 0.15 V was
20.6 dB there, and the pair was saturated by 0.1 V only from INP 0.455 V.

The input pair was put in stronger inversion, at W/L 20/4 and then at 10/8, on the schematic of
commit ea3c9a4. `signoff sim` of the loop and headroom benches ran at the limits' five corners and
at the crossing. V(X) - |Vtp| did not move at the crossing, while UGB and the top of the input
range were lost, so neither size was kept.
