# ring: a hold-off over the fb device moved the ring's edges after the window

## What failed

With the hold-off device between n0 and the fb device, as the plan first drew it, a reference tied with the natural edge left the ring's next fb edge 26 to 44 ps early in the race at tt (band 0, scratch probes v5 and m3), while n0 itself fell on time.

## Cause

While the hold-off is off, n0 does not carry the fb branch's inner node, so the reference pulls a lighter n0 than the natural edge does. n0's fall below half supply is then steeper, and the first stage, which answers n0's whole fall and not its half-supply point, rises earlier.

## Fix

The fb device sits next to n0 and the hold-off under it, above the damping resistor, in n0 and nf alike. n0 then carries the inner node in every cycle once fb rises. The hold-off's gate now couples into the inner node, which fb isolates from n0 while fb is low, so the hold-off may switch at nf's rise.
