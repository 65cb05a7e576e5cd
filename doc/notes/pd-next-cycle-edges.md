# pd: the detector took the next cycle's edges as well as the window's

## What failed

In the loop bench at tt on the faster ring, the detector balanced 70 ps of reference timing after the `won` flip, beyond the trim, and the loop locked 55 ps from the tie (loop runs tc-L1).

## Cause

winx, `win` held open by six inverters of 0.5 µm length, stayed high for 1.14 ns after `win` fell. The flops clear themselves once both have set and then re-arm while winx is high, so the next cycle's `n0d` and nfd edges set them again. In the cycle after a window nf has not recovered from the window cycle, so the second pair carried a large UP pulse (+80 ps in a rerun of one injection run with the detector's nodes probed).

## Fix

winx is `win` held by four of the inverters, about 800 ps at tt in band 4, which ends before the next cycle's edges reach the flops. The detector then balances within 0.7 ps of the `won` flip in the loop bench at tt (run tc-L2). In band 0, where the period is 0.6 to 1.0 ns, the window bench still finds the balance 13 to 27 ps before the flip at every corner, which a winx timed from the ring rather than from a fixed delay would address.
