# Samplers that never change in the race

In the race of run 10 (ring 446e64f) every window injected, with n0 60 to 90 ps ahead of its natural fall, yet `won` stayed at 0 V and `late` at vdd for the whole run, including the cycles before the first window. The closed loop's `won_count` cannot be read while the samplers do not move, so the loop bench reports them as measured and the race prints them per window. The samplers belong to `ring_mux`.

With ring 0995f3a (runs 14 and 15) `won` still never rose, in the race or in the closed loop, while the reference moved n0 by up to 57 ps. `late` was high in the first six windows of the loop and low after them.
