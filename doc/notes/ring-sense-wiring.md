# ring: the drawn sense nets held n0d and nfd still

## What failed

On the drawn ring, in the whole top level at tt with the ring free (band 2, vctrl 0.901 V, 803.4 MHz), `n0d` stayed at 1.80 V and `nfd` swung from 1.00 to 1.82 V without crossing half supply (run se-free-tt-b2). The detector's up flop was never clocked, so every window gave DN alone, and in the filed case the closed loop ran away from 797 MHz towards 560 MHz. At ss_cold (band 0, vctrl 1.0 V) neither edge switched (run se-free-sscold-b0-orig).

## Cause

The sense inverters on `n0` and nf (0.6/1.5 µm) drove the drawn n0s and nfb, 63.2 fF and 30.0 fF of wiring where the schematic had 1 fF and none. The devices that take n0s were spread over the whole width of the logic rows, with the late arbiter's n0s input at the far right end. From `n0`'s reduced swing (0.12 to 1.44 V at tt) a 0.6 µm nfet cannot pull that load through half supply within half a ring period, and the unequal loads would have skewed the samplers even where the edges survived.

## Fix

The four sense devices are three times as wide (1.8/4.5 µm), and the logic rows now place every device whose gate takes n0s or nfb next to the axis, nf's devices left of it and n0's in mirror order right of it. n0s and nfb carry 34.8 and 34.4 fF, the schematic carries 35 fF on each, and `n0d` and `nfd` switch rail to rail in every cycle at every corner and crossing checked (layout sweeps, sense paths). The filed loop case on the extracted ring now holds 8 edges in every reference cycle, 71.7 ps from the tie at the trim preset (run se-A-loop-tt-n8). The wider senses add gate load to `n0` and nf and slow the drawn ring by 1.2% in band 2 at tt. With 35 fF on each sense the window bench's won tie at tt moved from -25.25 to +88.96 ps (run se-after1), and at ff_cold the loop bench now runs the trim to its end and locks 65.25 ps from the tie (run se-after5), where it met lock_corners before. Both stay listed in signoff/pending. A sense that drives the long net without losing its answer to the reference's steep edge is still needed.

In scratch copies of the old extraction, three times the sense width brought both edges back at tt and ss_cold (runs se-free-tt-big3, se-free-sscold-b0-big3), twice the width did not at ss_cold (run se-free-sscold-b0-big2), and two local inverters ahead of the long net also worked at tt (run se-free-tt-buf1_2). Drawn with 1.2/3 µm senses, that version stopped the window bench at tt, where `won` never fell in band 0 (run se-after2), and it would also delay the arbiters' n0s and nfb inputs against `n0h` and nfh, so it was dropped.

A separate matched 0.6/1.5 µm pair that set `won` alone, beside its latch, brought the won tie at tt in to +53.88 ps and the loop's static error to 82.76 ps at tt and 44.52 ps at ff_cold (runs wn-A-window-tt, wn-A-loop-tt, wn-A-loop-ff_cold). Its risers added 9.3 fF to `n0` inside the mux, which took band 0 at ss_cold from 607.4 to 578.1 MHz (run wn-A-band-ss_cold), and detector_offset at tt went from met to -28.81 ps, so it was not kept (layout sweeps, won's own sense pair, not kept). In that loop the detector, still on the wide senses, balanced 30.4 ps after the `won` flip, beyond the trim's reach at tt.
