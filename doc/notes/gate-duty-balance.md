# gate: duty cycle skewed by the AND gate's pull-up

## What failed

The first sizing of the AND gate and buffer (NAND of 1 µm devices, then inverters of 0.9/2, 2.7/6 and 8/18 µm) widened the output pulse by 1.1% of the period at tt and 1.7% at ss_hot, against ±0.75%. Its output rise time was 156 ps at tt. Upsizing the buffer alone to 12/30 µm made the edges faster but the skew worse (2.4% at tt).

## Cause

Stage by stage delays at 800 MHz showed that the NAND alone made the difference. Its single 1.6 µm PMOS raised `nb` in 51 ps when ck fell, while its two stacked NMOS pulled `nb` down in 27 ps when ck rose. The low switching threshold of the NAND shifts both ck edges the same way, so the out falling edge came late. Stronger PMOS in the buffer then sped up the rising path further.

## Fix

Every stage now has about equal rise and fall delay. The NAND PMOS is 3.6 µm against 2 µm NMOS, and the inverters are 1.5/4.4, 4.5/14 and 16/46 µm. With each stage balanced, a process shift between NMOS and PMOS moves the stages in alternating directions and cancels along the chain. The skew is now -0.2% to +0.1% over tt, ss_hot and ff_cold, and stays within 0.3% with ck edges of 100 ps instead of 50 ps.
