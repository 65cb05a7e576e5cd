# ring: the reference level moved every natural edge

## What failed

With the reference devices on the same damping resistors as fb's nfets, holding the reference high moved the natural n0 fall of every cycle from 193 ps to 176 ps after fb (band 0, tt), with the window closed. A reference at 100 MHz would have moved every ring edge at the reference rate, far beyond the 1 ps allowed.

## Cause

A high reference turns the reference device on, which hangs the node between it and the window device, with both junctions, on the source node of fb's branch. That capacitance supplies the first part of fb's pull-down current, so the fall is faster while the reference is high.

## Fix

The reference branch has its own damping resistor in the main half and its own resistor and starving devices in the tuning half. The reference level now reaches fb's branch only through the closed window device, and the move of the n0 edges with the reference held high is below 0.1 ps.
