# ring: a weak high sense gave late almost no threshold

## What failed

With the high nf sense built as an lvt pfet 1.0/0.35 µm over two stacked 0.42/0.15 µm nfets, whose switching point sits 155 mV above the half-supply sense in a DC sweep, `late` fell at about 3 ps of n0's advance at tt (scratch run `A0`), where about 28 ps was expected from nf's slope of 5.4 mV/ps.

## Cause

On nf's slow ramp the sense's output rises only as fast as its pull-up can charge the mutex input. The weak pfet and the stacked nfet fighting it delay nfh by about as much as the higher switching point gains, so the offset in time is the difference of two delays and not the voltage offset over the slope. The same effect sets the final size: at tt the threshold moved from 19 ps to 22, 26 and 30 ps as the pfet went from 1.5 µm to 1.6, 1.7 and 1.8 µm, far more than the 30 mV a width step adds to the DC switching point.

## Fix

The sense uses one minimum nfet and a 1.6 µm lvt pfet. The lvt pfet was chosen over a long nfet because its switching point moves less over the corners (112, 107 and 119 mV above the half-supply sense at tt, ss_hot and ff_cold for 1.5 µm). The threshold is still sensitive to the pfet's drive (about 8 ps for 0.1 µm at ss_hot), so its mismatch needs a Monte Carlo run, which was not made.
