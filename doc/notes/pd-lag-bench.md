# pd: first runs of the lag bench

## What failed

The first lag bench stopped on its own checks three times.

- `fb` came from one ring stage at band 8, driven by a 400 ps ramp at 800 MHz, and swung only from 0.07 to 1.65 V. Counting fb edges from the start (`rise=3`) then found an edge of the start-up transient.
- `won` stayed high with fb 150 ps ahead of `inj`. The first `won` sampler of `ring_mux` passed `fbb` through a transmission gate that closed as `inj` rose, while `fbb` still lagged the slow fb edge, so it read fb about 130 ps late.
- With the window and `sel` both moved along with fb, a late fb put the opening of `sel` after the reference edge, and the capture flop never fired, so no `inj` edge was found.

## Fixes

`fb` now comes from two ring stages at band 0, with a band bank on each node, driven by a 150 ps pulse, and the raced edge is found from a time just before it (`td`). `sel` opens from a bench source well before the reference edge and stays open to the end of the window, so that `inj` fires at every skew, while `win` follows fb as selcnt makes it. The race tie is reported both as the flip of `won` and as the tie of n0 taken from the n0 fall times with either input well ahead. The `won` sampler has since been redesigned in `ring_mux`, and the two ties are now within 19 ps of each other at tt.
