# ring: a pull-up cut only in the window cycle moved its natural edge

## What failed

The first mux cut its pull-up with the wide window, NOR(n1, en_b), so the pull-up was cut only in the window cycle. With the reference held low, fb's rising edge pulled n0 down 146 ps after it in the window cycle and 165 ps after it in every other cycle (band 0, tt, vmid). Every window cycle was therefore 19 ps short, a phase step at the reference rate.

## Cause

In a normal cycle the pull-up (fb's pfet in series with the cut pfet) still conducts while fb rises through the lower part of its slow edge, and fb's nfets fight it. With the pull-up cut, nothing fights them, so the natural edge of the window cycle comes earlier than in the other cycles.

## Fix

The cut signal is n1 inverted, in every cycle. The pull-up is cut about a sixth of a period before fb rises and restored as n1 rises, a sixth of a period before fb falls, in every cycle alike, so the window cycle's natural edge is the same as the others. The enable acts only on the window device. The cut inverter's nfet must be strong (3 µm): with 1 µm the restore lagged and n0 rose 60 ps later, which cost 7% of the frequency.
