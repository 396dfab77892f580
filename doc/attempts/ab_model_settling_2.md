# The variant's model within 5 %, attempt 2 (node P's pole measured, its zero fitted to the small-signal tail)

The variant's model bench writes node P over X (model_p.dat, with the loop broken at OUT), and
the model takes P's pole from g/(1 + s/pp) fitted to it: 0.50 MHz at ss_cold to 1.10 MHz at
ss_hot and ff_cold, g 3.35 at tt. Node P enters as one more slow term with the time constant
1/(2 pi pp), whose gain puts its zero; that gain and the two bias-line terms were fitted to the
gain-2 step of the measured closed loop (its AC response), as class A's are. `signoff sim
signoff/shrike_ab.toml model` at the five corners, on the working tree of commit 9e15638, gave
16.37 % at tt, 7.97 at ss_cold, 11.21 at ss_hot, 4.00 at ff_cold and 9.21 % at ff_hot, the model
settling early at tt. The transistors' large step has a tail that the small-signal closed loop
does not have: 1.4 per mille of the step at 120 ns against 0.5 for 20 mV steps at either end of
the input range (ngspice on the tt run's deck, steps 0.15 to 0.16 V and 0.39 to 0.40 V). X dips
28 mV while OUT slews, P follows it through its pole and comes back with about 50 ns. Not kept;
this fit is the planted fault ab_model_tail.
