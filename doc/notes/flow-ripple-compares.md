# flow: compares mapped as ripple chains, and a repair that stops at zero slack

## What failed

Flow run rt-A, the first run with the gain search and FREQ's step sizing pipelined (commit a599bb7 on the controller of the reference takeover), missed setup at the slow corner by 0.459 ns. The failing endpoint was `gain_below_best`, a 24-bit compare of a code's miss with the best miss so far, which had a register of its own on each side. The 25-bit subtraction that forms the miss had 0.056 ns, and the output gates of the div domain and the 8-bit div counters had only 0.19 to 0.24 ns.

## Cause

ABC, as the flow's synthesis script runs it, maps the comparators and adders of this design as chains of `maj3` cells, one carry per bit, even where yosys hands it Kogge-Stone carry logic. A `maj3_1` takes about 0.8 ns at ss, 1.60 V and 100 °C, so a 12-bit compare or subtraction takes most of a 10 ns refck cycle. The speed script has no delay target, so ABC maps every cone to the delay of its longest one and then recovers area, which leaves nearly every refck path of the controller at 9.4 to 9.6 ns after floorplan (runs rt-synA to rt-synC). The repair after the tree and after global routing then upsized cells only until each path reached zero slack, and it cannot turn a carry chain into a tree. An ABC delay target (ABC_CLOCK_PERIOD_IN_PS of 3000 and 6000, runs rt-synAbc3000 and rt-synAbc6000) does not reach the speed script and changed nothing, and the wrapped arithmetic operators (SYNTH_WRAPPED_OPERATORS with OPENROAD_HIERARCHICAL, run rt-synWrap) left refck 3.97 ns short after floorplan.

## Fix

No cycle now holds a carry chain of more than 13 bits, and no compare sits in front of a wide branch:

- The gain search forms each miss in two 12-bit halves, compares halves in one cycle and joins them in the next. Because the pump current rises with the code, the misses fall to the best code and rise after it, so a code is the best so far exactly when its miss is below the last code's. That compare replaces the one with the best miss, which could not be pipelined.
- PHASE ends a window on an equality of `total` with (mark + 16 N) mod 256 N, set from the mark two cycles after it, in place of the subtraction and compare.
- The learned trickle step's dividend is added in two halves, and the divider keeps its remainder below the divisor, so each step is a 13-bit subtraction.
- The trickle step comes from a 6-bit error, since any error of 63 or more gives 31 windows, and its rounding needs no adder.
- In the div domain the 8-bit counters take the high nibble's carry from a register, `ledam_pumper` takes a pending request and the end of its count from registers, and `cp_en` takes one `pumping` flag in place of the two pump outputs.

flow/config.mk sets SETUP_SLACK_MARGIN to 0.5 ns, so that the repair keeps upsizing paths that already pass. With these changes but the 17-bit divider step and the 12 by 6 trickle multiply, setup was met with 0.233 ns at the slow corner (run rt-B), and the last two changes above follow from that run. With all of them, run rt-C missed by 0.006 ns in the gain search's second multiply, which the note on that multiply takes up.
