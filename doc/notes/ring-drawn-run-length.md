# ring: the ring bench's runs were too short for the drawn ring at ss_hot

## What failed

On the extraction of the drawn ring at ss_hot the ring bench's post stopped on band 0, whose runs held 10 to 11 rising edges of fb where the post needs 13 (whole run co-ring-signoff, run lz-spec-preview). drawn_range_high therefore had no figure at ss_hot.

## Cause

The deck fixed each run's length in time, so that every band held 14 periods of the schematic ring at ss_hot. The drawn ring is 25% to 26% slower than the schematic in its fastest band and 9% to 11% in its slowest, so the same lengths hold too few periods.

## Fix

The deck counts the rising edges of fb after each run. A run with fewer than 14 is run again, longer by the share of edges missing, and every later run keeps the stretch. The schematic ring's runs were sized for 14 periods at ss_hot, so they are not repeated there, and at tt its waveforms and figures are byte for byte as before (layout runs, runs xb-ring-ledam-tt-before and xb-ring-ledam-tt-after). At ss_hot the drawn ring's first run of band 0 had 11 edges and ran again 1.36 times as long, and drawn_range_high is met with 886 MHz (run xb-ring-drawn-ss_hot). A paused run cannot be extended instead, since ngspice refuses a stop time earlier than that of the previous paused run.
