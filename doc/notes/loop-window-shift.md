# Window cycles move the ring's edges

In the race of run 9 the ring, tuned 40 ps a reference cycle slow, came 70 to 145 ps early at every window after the first, with no injection. The fb periods around a window, with the reference 200 to 300 ps behind fb, were 1249, 1188, 1235 and 1256 ps against 1262 ps in the other cycles, about 120 ps in all (ring 446e64f, pd f424741, band 0, vctrl 0.879 V, tt).

Two runs of the same deck at 12.5 ps steps separate the causes.

| Run | Periods around the window (ps) | Sum against 1262 ps |
|---|---|---|
| `inj_en` low (no `en`, no `sel`) | 1256, 1228, 1237, 1257 | -70 ps |
| injection on, the detector's `win` held low | 1259, then the injected cycle, 1261 | none outside the injected cycle |

So the detector moves fb's edges while `win` is high, by about 70 ps a reference cycle, even with injection off, and the ring's own window cycle adds about 50 ps with injection on. Both repeat at the reference rate, so in lock they appear as a reference spur, and the loop must hold a frequency that is about 0.7% to 1.2% off the free ring's.

The bench now tunes the free ring over whole reference cycles (16 periods), so that its frequency includes the detector's share, and the race shortens each reference period by 150 ps so that the reference stays ahead and every window injects.

With ring d980f9f, whose own window cycle no longer moves its edges, the race of run 12 still showed the detector's share with injection off: the window cycle and the one after it were 36 and 38 ps short (1232 and 1230 against 1268 ps), and fb's rise to n0's fall took 214.7 ps in the window cycle against 201.6 ps in the others. With the detector's `win` held low in the same deck (12.5 ps steps, band 1, vctrl 0.837 V), the periods lay within 1264 to 1267 ps in every cycle. The detector (pd f424741) therefore moves fb's edges by about 75 ps a reference cycle while `win` is high, and in lock the loop must add that to the ring's static error.

The race of run 12 also showed that an injection steps the ring's phase by more than it advances n0's half-supply crossing: n0 fell 42.5 to 46.9 ps early, and the next raced fb edge came 113 to 126 ps earlier than the free run's mean period gives. That mean already holds the detector's share, so the step is the injection's own. The injected fall of n0 is steeper than its natural fall, so n1 follows it sooner.

In the race of run 13 the windows that did not inject still came 57 to 66 ps early, on top of the free run's mean period. The same deck with the detector's `win` held low (7.8 ps steps, to 95 ns) gave 1263 to 1266 ps in every cycle but the window cycles, which injected at the window's opening (n0 advance 55 ps, window cycle 1159 ps). So with the reference running, the detector's share grows to about 135 ps a reference cycle, and the ring's enabled window adds nothing outside the injected cycle.

With ring 0995f3a and pd 9f61919 the same checks (7.8 ps steps, band 0, vctrl 0.820 V) gave the following.

| Run | Periods around the window (ps), others 1255 to 1257 |
|---|---|
| injection off, detector active | 1265, 1246, 1247 |
| injection on, no reference, detector active | 1264, 1244, 1246 |
| injection on, no reference, detector's `win` low | within 1254 to 1256 |
| injection on, reference 180 to 210 ps behind fb, detector active | 1264, 1206 to 1221, 1245 |
| injection on, reference 160 to 210 ps behind fb, detector's `win` low | 1207 to 1226 in the window cycle |

The detector's share is now about 14 ps a reference cycle (22 ps from peak to peak), and the ring's enabled window leaves its natural edges alone. A late reference, though, still shortens the window cycle by 30 to 50 ps through the mux, since it helps pull n0 down while the window is open.
