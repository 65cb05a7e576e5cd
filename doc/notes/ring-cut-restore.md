# ring: a slow restore of the cut took a quarter of the frequency

## What failed

To cut the pull-up earlier, the cut signal was taken from n1 through three inverters, the first with a long weak nfet for a high threshold. Band 0 at vmid fell from 842 to 624 MHz at tt.

## Cause

The restore of the pull-up follows n1's rise through the same weak nfet, so the pull-up came back late and n0 rose late in every cycle.

## Fix

The cut is one inverter again, a 3 µm nfet for a quick restore and a 6 µm lvt pfet for a higher threshold on n1's falling edge. The early copy of n1 (two inverters, lvt pfets) drives only the acq window.
