# Ring frequency settles for 40 ns after it starts

With the new ring, a race tuned from a 20 ns free run drifted about 120 ps a window with no injection. The ring's period falls from 1264 ps just after `ring_en` rises to 1240 ps after about 40 ns (band 0, vctrl 0.888 V, tt). The mean of `vpc` over a reference period is kicked from its DC level of 1.031 V to 1.054 V when the ring starts and relaxes with a time constant of about 15 ns, since the small generator (XMG1, XMG2) has to discharge the switching coupling of the large starving pfets. The tuning runs averaged the start, so the settled ring was 1.2% fast.

The ring now starts 3 ns into every run and runs for 40 ns before anything is measured. The vctrl search fits its frequency to the edges after that, the race and the closed loop keep `inj_en` and `cp_en` low until half a reference period before the first window after it, and the reference is placed from the same free run's edges. This costs about 40 ns of simulation in each tuning run, the race and the loop.
