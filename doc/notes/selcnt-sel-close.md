# selcnt: sel closed late and opened late with acq

## What failed

With sel = not u, and p2 gating either en or the u stack, sel closed 46.6% to 53.9% of T after fb rose at tt, where it must close soon after p2 rises (about 36%) and well before fb falls (50%). With `acq` high it opened only 1% to 4.7% of T before fb, against about a sixth of the period.

## Cause

The closing ran through three stages (p2, its complement or en, u, sel) with a 1 to 3 µm pMOS charging the u node, which carries the wide sel inverter. The acq opening ran through a three-pMOS stack or through the p2 inverter and the u stack.

## Fix

The output stage is sel = not(u or p2). A rising p2 pulls sel low through one 2 µm nMOS, and with acq high a falling p2 opens it through one pMOS. The p2 pMOS (8 µm) is on long before p1 rises, and the p1 delay is 47 ps at tt, between the 44 and 52 ps of the two earlier forms. sel now closes at 37.9% to 39.5% of T and the acq lead is 9.8% to 10.6%.
