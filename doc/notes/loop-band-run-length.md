# Free runs too short for the slowest band

The band search measured band 15 over a run sized for 615 MHz, and at 400 MHz only 7 edges of fb fell inside it, so the bench stopped. The band runs are now sized for 350 MHz at a coarse step of 50 points a period. The coarse step reads the frequency about 0.13% low (795.8 against 796.8 MHz at band 2), which is enough to choose a band, so the vctrl search that follows runs at the loop's 200 points a period.
