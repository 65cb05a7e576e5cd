# cp: trickle slewed the matching loop

## What failed

In the first pump the up current came from one pfet (W 16, L 0.5) mirrored from a code-switched nfet reference through a diode, and the matching amplifier drove one nfet for the down current. When `trickle` went high, `vng` fell to 0.05 V, `vrep` dropped by 0.6 V and took about 600 ns to recover, and `vctrl` moved by 20 mV. The trickle down window that followed moved `vctrl` up by 2.2 mV instead of down by about 1.2 mV. The code law was also 5% to 8% short at codes 0 to 31.

## Cause

The up current fell to one unit as fast as the diode node settled, in about 10 ns, while the down current waited for the amplifier, which slewed its output to the rail. The amplifier's tail node then swung by several hundred millivolts and coupled into `vctrl` through the gate capacitance of the input pair. The single up device worked at a drain voltage far from that of its diode, which compressed the code law.

## Fix

Both sides are arrays of 1 µA units with the code and trickle switches at their drains, so a code or trickle change switches the same number of units on both sides at once. The amplifier only trims the gate of the nfet units by a few millivolts. A trickle change now moves `vctrl` by under 1 mV, the code law holds within 1.4%, and the trickle windows step by 1 to 1.4 mV in the right direction.
