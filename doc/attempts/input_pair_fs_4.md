# Input pair at fs, 125 C and 1.62 V, attempt 4 (the mirror balanced on the extracted core)

The core as drawn at commit 7153f74 (M6 150/0.8, the mirror 31/2 at M6's current density) was dead
at fs, 125 C and 1.62 V with res and cap low in the CI run of commit b026f37. The gain-2 output
erred by 21.6 mV, more than the loop bench's 20 mV band for a live amplifier. With the pair out of
saturation, D1 - X becomes input offset, and it was 33 mV there because M6 and the mirror differ
in L.

The mirror was resized on the extracted core until D1 sat on X at the crossing. 24/3 gave
D1 - X = +8.7 mV, 29.6/3 gave -11.5 mV and 23.2/2.5 (commit 902cfc2) gave +0.4 mV. With 23.2/2.5
the gain-2 output at INP 0.15 V errs by 0.11 % at the crossing (row x_low_end_gain_error, 3.7 %
before), but the loop gain there stays at 34.0 dB against 40 dB and the pair is saturated by
0.1 V only from INP 0.35 V.
