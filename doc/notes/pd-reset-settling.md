# pd: gain above 1 from a short reset delay

## What failed

With the pulses ended by the detector's own reset and the first cut's single minimum-length reset inverter, the gain at tt was 1.10 at every trim code (net pump pulse per picosecond of skew, ±5 ps about the balance), and 1.06 over ±100 ps.

## Cause

The outputs take about 220 ps at tt to rise after a flop sets (two NANDs, the transmission gate and the output inverter), while the reset cleared both flops about 180 ps after the later one set. The later output was therefore still rising when its fall began, and the end of each pulse depended on which flop had set last. A sweep of the skew showed the pulse ends moving by -3.7 to +2.4 ps with the order of the flops, while the starts followed the skew exactly.

## Fix

The reset delay inverter is 0.5 µm long, which adds about 95 ps. The later pulse now settles before the reset, the pulse ends move by less than 0.4 ps, and the gain at tt fell to 1.03 to 1.04. The pulses at balance are about 400 ps wide at tt, and the reset still acts about 250 ps before the window closes.
