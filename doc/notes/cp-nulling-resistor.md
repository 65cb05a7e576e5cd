# cp: Miller nulling resistor rang at full code

## What failed

The matching loop was compensated by 1 pF in series with about 60 kohm from `vng` to `vrep`, the resistor chosen to move the right-half-plane zero away at trickle, where the replica ran one unit. After the code changed from 11 to 31, `vrep` rang by ±40 mV at about 160 MHz and took some 30 ns to settle, and `vx` and `vctrl` rang with it.

## Cause

Above the corner of the resistor and the cap, the replica's nfet units see their own drain through the resistor, which makes an active inductor of about Rz C_gs / gm at `vrep`. With the gate load of all the units on `vng` and the small capacitance of `vrep` it resonates near 150 MHz, and at code 31 the units' gm is high enough to leave it barely damped.

## Fix

The resistor was removed. The right-half-plane zero lies at gm/Cc of the replica's nfet units, so it is kept well above the unity-gain frequency by keeping the amplifier's pair gm far below that of the units: the tail is 0.5 µA, and the replica never runs fewer than 16 units (see the note on the replica's slew). The loop now has about 87 degrees of margin.
