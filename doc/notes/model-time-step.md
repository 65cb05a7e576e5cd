# model: bridges and the time step

## What failed

At 200 steps a cycle (6.25 ps at 800 MHz) the output edges of a free ring moved by ±3 ps from period to period. At 500 steps a cycle (2.5 ps) the output was clean but the loop approached its balance in uneven steps, and the free ring's static error over 8 periods stayed near -40 ps while `vctrl` was moved by amounts worth 2.4 ps each.

## Cause

An `adc_bridge` posts its event at the first time point after the crossing, so every edge that passes through a bridge is late by up to one step. The output gate's AND and the capture flip-flop sat on digital paths, and the detector's pulses are digital edges, so their widths came in multiples of the step. The ring itself, with its 5 mV input width, also showed up to 2 ps of period noise at a 2.5 ps step.

## Fix

The AND of the output gate and the edge of the capture stage are taken on analog signals (`ck` and `ref`), with the digital state only arming them. The model runs use a largest step of 1 ps at every N. A free ring at N = 8 then repeated its period within 0.05 ps, and three `vctrl` values 0.58 mV apart gave static errors 2.4 ps apart, as the gain predicts.
