# loop: the tt run passed its time limit where CI landed

## What failed

The clean-clone .ci/run on e2a2f1f ended SIGNOFF OPEN here in 924 s, but where it landed the loop bench gave no figures at tt, so lock_typical, met here at 14.17 ps, failed and the run ended SIGNOFF FAIL.

## Cause

The tt run took 779 s of the bench's 15 minutes here, 13 runs one after another on one thread each. A machine about a sixth slower, or more heavily shared, passes the limit. The lock run alone took 399 s and the six injection runs 181 s.

## Fix

Every deck with the whole ring now solves with KLU, which gave the same figures to every printed digit 25% faster, and runs of one step that do not depend on each other go two at a time in their own folders. The tt run took 562 s with three other benches sharing the machine (run I in the loop sweeps). A longer time step was rejected, because T/100 moved lock_error_ps by 0.85 ps.

KLU was first set in the loop deck that the behavioural model shares, and `python -m ledam.model --case n8_late` then stopped with "KLU mode cannot create a new element" for the `.ic` node and ran out of memory. Only transistor decks select KLU now, and the same case settled again (lock_error_ps 5.74, spur_dbc -46.4).

In the clean-clone .ci/run on f036508 (877 s, SIGNOFF OPEN) the loop still took 746 s at tt and 833 s at ff_cold, because its runs now shared the eight cores with every other bench and with each other, against 531 and 640 s when the machine was less busy (loop runs L and M). The bench's limit was therefore raised from 15 to 25 minutes, so that a slower machine than this one still finishes; the design and its rows are unchanged.
