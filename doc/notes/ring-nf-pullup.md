# ring: the feedback replica did not reach the supply

## What failed

The feedback replica nf, a copy of the mux with the reference held low for the won and late samplers, swung only from 0.24 to 0.89 V in band 0 at tt with a pull-up of two 4 µm pfets in series, one on the cut and one on fb.

## Cause

nf carries n0's load (bank, first stage input, window devices), and two 4 µm pfets in series could not charge it in half a period. Wider pfets on fb would have added their gates to fb and slowed the ring.

## Fix

The pull-up is 12 µm on the cut, next to nf, in series with 12 µm on fb delayed by two small inverters, so fb carries only a 1.3 µm inverter for it. The delayed fb stays low until fb's nfets are off, so there is no fight (see also the note on the replicas for won).
