# pd: mux copies stopped outside the window

## What failed

To save power, the two copies of the mux stage were first stopped outside the window, as the mux stops with `ring_en` low: the header (copy of M30) and the pull-down (copy of M43) took `winb`. After `win` rose, the copies' outputs took 250 to 300 ps at tt to come up through the 16 µm header and the source resistors, and the clock of the up flop was still high when the reference copy fired, so the flop never precharged and UP was lost. A faster `winb` driver (6/12 µm) helped at tt but not at ss_hot.

## Fix

The copies run all the time, with the header held on and the stop device held off. Their pull-downs are disabled outside the window instead, by the starving NMOS gates of the tuning half (copies of M41 and M42 on `wind`) and a 10 µm switch, not in the mux, under the main half's source resistor. A copy's output then stays high while fb runs outside the window, so it draws no crowbar current there, and it is already high when `win` opens. The switch adds about 30 ohm to the main half's pull-down, against the source resistor and the on-resistance of the 1.5 µm input device.
