# ring: a hold-off timed through nf's senses stretched the window cycle by 26% of T

## What failed

With the hold-off gate taken from nf through its sense inverter and a second inverter, a window cycle without a reference edge was 337 ps longer than the others at tt, band 0 (probe p3), against 25% of T allowed.

## Cause

The 0.6/1.5 um sense trips about 110 ps after nf's half-supply point on nf's slow fall, and the gates after it added 130 ps more. The fb branch then needs about 100 ps to bring a floating n0 to half supply.

## Fix

The hold-off gate takes nf itself, through one gate with a 4 um pfet on nf and a copy of the gate on n0 so that both carry the same input. The stretch is 256 to 262 ps at tt in the 800 MHz band (20% of T).
