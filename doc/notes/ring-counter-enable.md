# ring: the counter's en came as the replica started to rise

## What failed

With `en` from the select counter, the window cycle and the cycle after it were about 2.5 ps short (4.5 ps with ck taken through three inverters), while an ideal `en` 150 ps after fb fell left them within 0.5 ps of the others.

## Cause

The counter changes `en` about 240 ps after ck rises at tt. With ck an inverted fb, that is 390 to 450 ps after fb falls, as n1 falls and the replica output p1i starts to rise. The pass gates then swapped p1 and p1n partway through the replica's edge.

## Fix

ck is n1 through two inverters, a sixth of a period ahead of fb's fall, so `en` changes well before p1i starts to rise. ck's phase against fb does not matter to the counter, the output gate or the controller.
