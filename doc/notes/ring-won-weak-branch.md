# ring: won never read a reference win

## What failed

In the fine race at ff_cold (800 MHz band), `won` stayed low at every skew from -32 to +20 ps about the tie, although the reference pulled n0 down well ahead of the natural edge at the early skews. The reference replica nr fell only to 0.85 V, and 86 ps later than the feedback replica nf even with the reference high before the window opened (the reference's own n0 delay 286 ps against fb's 200 ps).

## Cause

To hold W within 2% to 6% of T, the window and reference devices were cut to 1/2 µm and the window replica to 0.55 of a stage, so p1 lags fb and peaks at about 1.5 V. W is measured on n0 with fb's branch pulling as well, and fb's branch supplies most of the advance. The reference branch alone, gated by the slow p1, is weaker and later than fb's branch, so the tie defined on the branches alone cannot be reached inside the window, and `won`, which compares the two replicas, reads a feedback win every time.

## Fix

Not fixed. The two branches must be about equally strong, as the plan assumes, and W must then come from p1's lead alone: window and reference devices of about 2/4 µm at 0.15 µm, and a replica that reaches full swing with a lead of 2% to 4% of T. That sizing was not run through the window bench before the deadline.
