# ring: the acq window stayed open into the next cycle

## What failed

With `acq` and the reference high, the acq window `pa` fell only 685 ps after n1 rose in band 0 at ss_hot, and n0 rose 389 ps later after fb's fall than in the cycles without a window (scratch window run sc-p0-ss on the rebuilt ring with the old counter; 320 ps with `en` from the new flop, run sc-mv0-ss). The window bench does not see this, since it measures the shift and the kick with `acq` low.

## Cause

The NOR's n1 nMOS was 0.42/0.5 um, so that it would not fight the pfets as n1 falls. As n1 rises it could not discharge the roughly 35 fF of pa, which fell only when `en` fell and enab rose. While pa stays high, the mux's acq window device stays on, and refg stays high too, because the pull-up of rgb is the series pair of the mux's own n1 inverter (ce) and pa. The reference, still high, then holds n0 low as fb falls. In PHASE, where `acq` is high and the reference stays high for half its period, every cycle after a window would be stretched, and the loop would trim the ring fast by the stretch.

## Fix

The n1 nMOS of the NOR is 2/0.15 um. pa now falls 3 to 18 ps before ce, 66 to 220 ps after n1 rises over the bands and corners of the window bench (scratch window runs sc-f2-*), so the acq window ends with the narrow one. A stronger nMOS costs W with acq: 1 um against 3 um gave 6.90% against 6.76% in band 0 at ss_hot (runs sc-pS-ss and sc-pT-ss). n0 still rises 8 to 91 ps late after an acq window, against -1 to 115 ps after a narrow one. In band 4 at ss_hot both window devices were already off when n0 started to rise, so that delay comes from the ring settling after the larger phase step, not from the reference.
