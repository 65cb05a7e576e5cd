# Race windows that lose let the skew drift

The first race swept the reference edge below the tie to find where `won` flips, with a window that injects after each one that does not. On the first-cut blocks no window injected, so every window kept the ring's own phase and the skew drifted by the sum of the offsets, 330 ps over 33 windows, far outside the detector's linear range. It also took 300 s of the 15 minutes.

Placing every window's reference from a predicted natural edge did not hold either. The window cycles move the ring's edges (see the note on the window-cycle shift), and an injection steps the phase by two to three times its advance at n0, so predicted edges were off by 100 ps and more after the first window. A reference period shortened by a fixed amount to make up for this suited one ring and ran away on the next.

The race now uses a plain reference period, varied only by each window's lead, with the ring 40 ps a cycle slow. A window that injects sets the next one's phase, and a window that loses leaves the next fb edge later, so injection resumes. Every skew is measured, not predicted. The tie comes from how far the reference moved n0, not from `won`, and the bench stops when no window moved n0.
