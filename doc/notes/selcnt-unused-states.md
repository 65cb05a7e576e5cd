# selcnt: unused states without a window

## What failed

Enumerating the next-state function over all 16 states showed that the plain Johnson feedback keeps unused cycles at N = 6 and N = 8 (the N = 7 feedback already returns every state): at N = 8 an eight-state cycle (0010, 0101, 1011, 0110, 1101, 1010, 0100, 1001) without the state 1000, and at N = 6 the pair 0100 and 1010 of flops 1 to 3. A switch from N = 6 to N = 8 while counting, for example in state 0110, enters the unused cycle, and `win` would then only fire in the unused states where S3 and not S2 happens to hold, never once every N.

## Cause

A twisted ring with a plain inverted feedback preserves the number of bit changes around the ring, so it never leaves a cycle that it enters. The N = 7 feedback, not (S3 or S2), breaks this and needs no help.

## Fix

Flop 3 takes S2 or (S1 and S3). The term is true only in states where S2 is already high on the counting sequences, so they are unchanged, and every unused state returns to the count within 2, 4 and 5 ck periods at N = 6, 7 and 8. The testbench case with a switch from N = 6 to N = 8 in state 0110 shows the count recovering after three periods.
