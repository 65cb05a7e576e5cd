# pd: trim step lost at the major carry

## What failed

The first MOS-gate trim bank drove the channels of every bit from a 0.42/0.84 µm inverter. The balance moved by 2.2 to 2.5 ps a code at tt, except from code 7 to code 8, where it moved by -0.24 ps.

## Cause

A unit's capacitance is reached through the channel of its control inverter. The eight units of bit 3 hung on the same minimum inverter as the single unit of bit 0, so their channel charge came through about eight times the resistance a unit, and bit 3 counted for less than eight units at the speed of the bank node.

## Fix

The control inverter of each bit is scaled with its units (0.42/0.84 µm times 1, 2, 4 and 8). The steps at tt are now 2.29 to 2.42 ps with no reversal.
