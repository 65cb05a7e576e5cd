# Window cycles move the ring's edges

In the race of run 9 the ring, tuned 40 ps a reference cycle slow, came 70 to 145 ps early at every window after the first, with no injection. The fb periods around a window, with the reference 200 to 300 ps behind fb, were 1249, 1188, 1235 and 1256 ps against 1262 ps in the other cycles, about 120 ps in all (ring 446e64f, pd f424741, band 0, vctrl 0.879 V, tt).

Two runs of the same deck at 12.5 ps steps separate the causes.

| Run | Periods around the window (ps) | Sum against 1262 ps |
|---|---|---|
| `inj_en` low (no `en`, no `sel`) | 1256, 1228, 1237, 1257 | -70 ps |
| injection on, the detector's `win` held low | 1259, then the injected cycle, 1261 | none outside the injected cycle |

So the detector moves fb's edges while `win` is high, by about 70 ps a reference cycle, even with injection off, and the ring's own window cycle adds about 50 ps with injection on. Both repeat at the reference rate, so in lock they appear as a reference spur, and the loop must hold a frequency that is about 0.7% to 1.2% off the free ring's.

The bench now tunes the free ring over whole reference cycles (16 periods), so that its frequency includes the detector's share, and the race shortens each reference period by 150 ps so that the reference stays ahead and every window injects.
