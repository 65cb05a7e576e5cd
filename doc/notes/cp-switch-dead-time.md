# cp: steering switches timed by two crossing signals

## What failed

In the whole transistor loop the pump moved `vctrl` up by about 0.30 mV in every window where the detector asked for a net down pulse of 2 to 19 ps. The error was about +0.32 fC a window, or +21 ps of the pump current at code 15, which is more than the detector's trim can take on the early side, so the loop ran away. The pump alone, driven by the detector's own `up`, `upb`, `dn` and `dnb` of one loop window, reproduced it (+21.2 ps at tt, code 15), while complementary drive with 30 ps edges through 50 ohm gave -4.5 ps.

## Cause

Each pair of switches shares a source node (`pm` at about 1.0 V, `nm` at about 0.8 V) and took its two gates from two detector outputs. The pfet switches conduct only while their gate is below about 0.55 V, and the nfet switches only while theirs is above about 1.25 V, so the switch that turns off is decided by one signal and the switch that turns on by the other. When neither conducts, the source current charges `pm` or discharges `nm`, and that charge goes to whichever switch turns on next. The charge that reaches `vctrl` therefore runs from the moment the idle switch turns off to the moment the output switch turns off, and the skew between a signal and its complement adds straight to the window.

The detector's `upb` lags `up` by about 15 ps at the start and 6 ps at the end, and `dnb` lags `dn` by 19 and 4 ps. The currents through the four switches in that drive (probe copy of the netlist in the scratch area) gave 304.7 ps of up current and 286.6 ps of down current against 50% widths of 310.4 and 312.3 ps. The down side lost 26 ps, most of it in a 23 ps dead time at the end of the window, when `dn` fell through 1.25 V well before `dnb` rose through it.

## Fix

Each side now runs from `up` or `dn` alone. A line of three inverters gives delayed copies of the input (`u1` to `u3` on the up side, `d1` to `d3` on the down side). The output switch is on while either `u1` or `u3` says so, which a NAND of the two gives, and the idle switch is off while `u2` is high. The output switch therefore turns on one inverter delay before the idle switch turns off, and the idle switch turns on again one inverter delay before the output switch turns off, and `pm` and `nm` never float. The charge to `vctrl` is then set by the average of the output switch's on time and the idle switch's off time. In that average the edges of the driving gates and the level at which a switch conducts cancel, because both gates of a side are the same NAND with the same load (the idle switch's NAND has its second input tied high). The up side has one inverter more after each NAND, for the pfet polarity, which cancels in the same way. The two delay lines are the same circuit with the same loads, so what is left of their rise and fall delays is the same on both sides and drops out of the net charge.

`upb` and `dnb` are no longer used for timing. Each carries a gate load equal to that of `up` and `dn`, so the detector's outputs stay balanced.

A first version made the idle switch off from `u2` rising to `up` falling, an overlap of one inverter at the start of a window and three at the end. It matched the pump current within 1.4 ps at codes 15 and 31 at tt, but gave +12.6 ps at code 0, and with `trickle` the 0.625 ns down window moved `vctrl` up by 0.11 mV. At the small currents `pm` and `nm` settle in nanoseconds, and the charge that the overlaps move on them no longer cancels when the two overlaps differ. Equal overlaps of one inverter brought the trickle windows back to the right sign.

## What is left

The charge of a window still departs from I_cp (t_up - t_dn) by a static amount that depends on the code and the corner, from -16.9 ps of the pump current (ff_cold, code 0) to +7.5 ps (ss_hot, code 31). Real and ideal drive agree within 3.3 ps, so this part no longer depends on the skew of the complements and the detector's trim can take it. It comes from `pm` and `nm`, which carry about 60 fF and 30 fF: the overlaps and the switch gate edges move them by a few mV, and at small currents they take nanoseconds to settle. For the same reason the trickle windows were uneven on these switches, the 1.25 ns down window moving `vctrl` 33% to 47% more than the up window, and the trickle unit now has its own small switches (see the note on the trickle window charge).

A one-sided window is 30 to 40 ps longer than its input, because a single side keeps the difference of its drivers' rise and fall delays. A both window cancels it.

The nfet switches work in triode, so `nm` follows the node that the down current flows into. `vx` sits 1.5 to 3.5 mV below `vctrl` at tt, and each down window takes about 0.017 fC per mV from `vctrl` on top of its share. A train of windows that all have the same sign of net pulse moves `vx`, so it reads a few ps lower than a single window.

The drivers add about 40 µW to the pump's supply in a running loop at tt and code 15.
