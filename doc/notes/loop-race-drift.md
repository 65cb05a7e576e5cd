# Race windows that lose let the skew drift

The first race run swept the reference edge below the tie to find where `won` flips, with a window that injects after each one that does not. On the first-cut blocks no window injects, so every window kept the ring's own phase and the skew drifted by the sum of the offsets, 330 ps over 33 windows, far outside the detector's linear range. The run also took 300 s of the 15 minutes.

Every race window now places the reference past the tie (25 to 55 ps ahead of the natural edge), so that each one injects and sets the phase of the next. The tie is taken from how far the reference moved n0, not from `won`, and the bench stops when no window moved n0, since then nothing is injected. The `won` flip is left to the closed loop's own count.
