# The variant's model within 5 %, attempt 3 (the slow terms fitted to the follower's large step)

As attempt 2, but node P's gain and the two bias-line terms are fitted to the tail of the
follower's 0.4 V rising step in the block simulations (60 to 700 ns after the edge), with the
model's own nonlinear follower step, so that the large-signal tail is in the fit while the gain-2
step that the row checks is not. `signoff sim signoff/shrike_ab.toml model` at the five corners,
on the working tree of commit 9e15638, gave 7.81 % at tt, 9.64 at ss_cold, 9.32 at ss_hot, 0.56
at ff_cold and 7.95 % at ff_hot: within the specification's 15 %, not within 5 %. The model
settles early at tt and ff_hot and late at ss_cold and ss_hot, so no one change of the terms'
gains closes all four. Time constants chosen on a grid in place of the fitted exponentials (the
same run's data) matched the follower's tail within 5 to 100 uV rms and gave 9.64 % at worst
too (ss_hot). Kept, as the best of the three: row model_settling_5pct of shrike_ab.toml stays in
signoff/pending.
