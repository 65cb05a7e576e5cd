# bias: the Vgs-over-R loop oscillated

## What failed

The first CTAT source was a self-biased loop: an nfet of W 80 whose Vgs a follower put across 225 kohm, with a pfet mirror and its own start-up. Its operating points were flat to within 1% over temperature, but a transient from `bias_en` (build/dev/bdbg.sp) showed `ibias` swinging from 5 to 57 µA with a period of about 2.3 µs. cp_window then showed `vbp`, `vng` and `vctrl` wandering by tens of millivolts at idle.

## Cause

In the on state the drain of the large nfet sat at 0.62 to 0.66 V, only just above the threshold of the start-up's sensing device, so the start-up never turned off and kept kicking the loop. The loop itself had two slow poles (225 kohm with 0.7 pF of gate, and the high-impedance drain node) and no dominant one, so each kick overshot and collapsed.

## Fix

The loop was replaced by an open-loop branch. A PTAT copy from the core feeds an nfet diode (MX) with a resistor across it, and `ibias` is a larger PTAT copy less a copy of the current of MX. That current is the feed less Vgs/R, so `ibias` is a PTAT part plus Vgs/R, with no loop and no start-up of its own. The transient settles within 100 ns of `bias_en` and stays within 0.2%.
