# cp: the linear gain law cannot span the loop's spread

## What failed

The first cut set I_cp = I_unit (16 + `cp_gain`), a span of 47/16 = 2.94. The loop needs g = 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain from 1.0 to 1.35, which alone is a span of 2.11 x 1.35 = 2.85 after the 3% allowance at both ends. The process spread of C_loop over the unit current (the MIM cap is high where a poly-defined unit is low) adds a factor of 1.57 to 1.66, so a span of 4.2 to 4.4 is needed. No choice of I_unit or C_loop can fix this.

## Cause

A linear law with steps of at most 5.9% must start at 17 units or more, so its span is at most (17 + 31)/17 = 2.8. Only a law whose step grows with the current can cover more with the same relative step.

## Fix

The two upper bits scale the unit (1, 43/29, 64/29 and 95/29) and the three lower bits add units to a base of 17, so I_cp = I_unit m (17 + `cp_gain[2:0]`). Every step lies between 4.3% and 5.9% and the span is 4.59.
