# The variant's model within 5 %, attempt 1 (node P's pole and zero in the forward path, fitted to the loop gain)

The model's amplifier A(s) took a pole-zero pair (1 + s/zp)/(1 + s/pp) for node P, fitted with
p1, p2 and z to the measured loop gain at gain 2, with pp bounded to 0.2 to 2 times the crossover
and zp/pp to 1.2 to 4 (design review T5 puts P's pole near the gain-2 crossover); the slow terms
were fitted to the small-signal closed loop's tail. `signoff sim signoff/shrike_ab.toml model`
on the working tree of commit 9e15638 gave 2.87 % at tt (pp 14.5 MHz), but the fit's loop-gain
error rose from 0.033 dB without node P to 0.20 to 0.25 dB, and at ss_hot it pushed p2 to its
bound of 1e12 Hz, so that the model's time step fell to a fraction of a femtosecond and the run
did not end. Node P's pole is at 0.50 to 1.10 MHz (attempt 2 measured it), outside the bounds,
and above p1 the loop gain does not see it: the fit traded p2 for a pair that is not P's. Not
kept.
