# ring: small bank switches gave uneven band steps at ss_hot

## What failed

With the bank's capacitors enlarged from 1.8 to 3.4 um squares for a ratio of about 3, but the old switches (0.42 to 3.36 um), the step from band 0 to band 1 was 2.4% at ss_hot and the step from band 3 to band 4 was 23% (scratch sweep of all 16 bands at vmid).

## Cause

At ss_hot a 0.42 um switch has about 3.2 kohm, so the 28 fF of the least bit charged with a time constant of about 90 ps, comparable with the ring's edges in the fast bands. The low bits were only partly switched in while the ring ran fast, and fully once it ran slowly, so the steps grew down the bank.

## Fix

The switches were made 0.69, 1.38, 2.75 and 5.5 um for capacitors of 3.24 um squares, about 1.6 times the old sizes, which brought the time constant to about 53 ps at ss_hot and 28 ps at tt. With the 3.4 um unit of the wider mux they are 0.76, 1.52, 3.04 and 6.06 um, 1.1 times those, for the same time constant. The steps then fall steadily down the bank. The wider switches add drain capacitance to every node in band 0, which cost about 2% of the fastest band's frequency against the old switches.
