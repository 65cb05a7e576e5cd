# pd: balance far from the mux at ff_cold

## What failed

The whole-ring probe (the ring, selcnt, refbuf and `pd` on `fb`, one reference edge a run, band for 800 MHz at `vctrl` 0.85 V, code 7) put the balance where the reference advanced the ring's `fb` by about 16 ps at tt and 11 ps at ss_hot, but by about 49 ps at ff_cold. There the net pulse moved by only 3 ps while the reference advanced `fb` by 27 ps.

## Cause

The replicas carry no band bank. At tt and ss_hot the ring runs in band 0 and `n0r` falls within 5 ps of the ring's n0. At ff_cold the ring needs band 4 for 800 MHz, and its n0 and n1 fall 56 and 85 ps later than `n0r` and `rn`, so a reference that moves the ring's n1 by 20 ps reaches the replica after most of its tail and moves `rn` by 3 ps.

The divider bias made this worse. At 9/19 of `vdd`, `vmr` gives a 9/0.5 µm tail 90, 128 and 192 µA at ss_hot, tt and ff_cold, where the ring's tail at a fixed 0.85 V carries 120, 125 and 132 µA. In lock the ring's stage delay is set by the frequency, and the band takes up the corner, so a replica whose current follows `vdd` and the corner is fastest exactly where the ring is slowed by its band.

With `vmr` held by an ideal source at ff_cold, the balance moved to about 38 ps of advance at 0.85 V and about 31 ps at 0.825 V. At 0.80 V the replica's answer jumped (net pulse +12 ps at 13 ps of advance), so `vmr` must stay well above that at ff_cold.

## Fix

`vmr` now comes from a 0.42/6 µm lvt NMOS diode fed through a 120 µm res_xhigh_po_0p35 (about 2 µA). It sits at about 0.85 V at ss_hot, 0.84 V at tt and 0.82 V at ff_cold, so the replica tails carry roughly the ring's current at lock and slightly less at ff_cold. The fixed bank has 2 units more than the code-7 copy instead of 4, which moves all three corners towards a small advance, ff_cold twice as fast as tt.

In the probe the balance at code 7 is now at about 6 ps of `fb` advance at tt and ss_hot and 19 ps at ff_cold. At tt and ss_hot only 1.5 and 0.8 ps of that is the reference acting on n1, and the rest moves `fb` without n1.

The margins are a few picoseconds at every corner, and codes 0 to 4 pump UP with the reference absent. The replicas cannot follow the band with the ports that `pd` has. A `band` or `vctrl` input that loads the replica nodes like the band banks, or starves them like the ring, would remove the difference.
