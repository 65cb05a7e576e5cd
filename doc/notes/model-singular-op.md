# model: operating point with floating stage nodes

## What failed

Every loop deck warned "singular matrix" at a ring node (`p1`, then `ld`) and fell back on gmin stepping before it found the operating point.

## Cause

Each stage node was fed by two sources, `max(s, 0)` from `vdd` and `max(-s, 0)` to `vss`. At the operating point `s` is exactly zero and both derivatives vanish, so the node had no conductance. Once that was changed, the first Newton iteration still started with the `speed` node at 0 V, which again left every stage node without a conductance.

## Fix

Each node is charged from `vss` by one signed current, and a second source draws the charging share from `vdd` so that the supply current is unchanged. A `.nodeset` of `speed` to 1 seeds the first iteration. The decks now reach their operating point without a warning.
