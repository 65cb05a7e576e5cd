# duty: the takeover ring missed the duty row at ss_hot

## What failed

On the ring with the reference takeover, out's duty cycle at ss_hot was 46.74%, 46.37% and 46.15% at N = 6, 7 and 8, below the 47% of the duty row (run ny-duty-tk3-ss_hot). tt and ff_cold were met at 48.53% and 50.94%.

## Cause

The takeover mux lowered ck's duty cycle, and with it out's, by 1.1% to 1.4% at every corner against the ring before it. The output gate and buffer then took another 0.5% off at ss_hot, where the NAND's slow nb edges meet a balanced buffer.

## Fix

The first buffer inverter's pfet (XMPB1 in cells/outgate.sch) went from 4.4 to 7 µm. Its higher threshold on nb lengthens out's high time by about 2% at ss_hot and 1% at ff_cold, since nb's edges are slowest at ss_hot. The size came from replaying each run's ck into the gate alone, and the duty bench then gave 48.50% at ss_hot, 50.74% at tt and 52.20% at ff_cold (runs ny-duty-rc2-*). The ring, mux header and ck buffer were left alone, because the ring and mux belong to the takeover and the ck buffer also times the counter's `en`.
