# flow: the gain search does not fit a refck cycle at the slow corner

## What failed

With Kogge-Stone carry chains the routed controller still misses setup by 7.83 ns at the slow corner (flow run fl-A) and by 9.81 ns with cell padding (fl-E), and meets it with about 1.5 ns at the fast corner. Every refck endpoint that fails belongs to `ledam_seq`: `gain_error` and `gain_best` of the gain search, and `pump_windows` of FREQ (4.8 ns short after floorplan). In the div domain `ledam_pumper`'s `ack` misses by 0.05 ns (fl-A) or 0.01 ns (fl-E).

## Cause

In GAIN step 8 one refck cycle takes the code's pump current (`pump_current(gain_code)`), multiplies it by the count span (`measured - gain_low`), takes the absolute difference from `pump_current(gain_from) * GAIN_TARGET`, compares it with the best miss so far and stores it. At ss, 1.60 V and 100 °C its data arrive 18.9 ns after the launching clock edge in fl-A, where 11.0 ns are allowed. The trickle count of FREQ step 3 multiplies the error, itself a 12-bit subtraction from `measured`, by `trickle_scale` and saturates it in the same cycle. No flow setting closes nearly 8 ns (see the runs in the flow sweeps), and a multicycle exception would be false for the gain search, whose code changes every cycle.

In `ledam_pumper` the test `left != 0` of the 5-bit window count selects the next state of every register, so at 333 MHz the count's compare, the branch and the enable multiplexer follow one clock-to-output in 3.0 ns.

## Fix

A change of three parts closed it on a scratch copy of the controller before the reference takeover (flow runs fl-synD, fl-synE, fl-B, fl-C and fl-D):

1. Gain search. At the end of GAIN step 7 the span `measured - gain_low` and the goal `pump_current(gain_from) * GAIN_TARGET` are stored in registers, since neither changes during the search. Every cycle a register takes `pump_current(gain_code)` with its code, and a second register takes that current times the span with the same code, so the product reaches the compare two cycles after its code was set.
2. FREQ. `freq_fast` and `freq_error` are registered from `measured`, and `trickle_windows` is registered from them. Step 3 reads them at least three cycles after `measured` was taken.
3. Pump windows. `ledam_pumper` keeps a flag `last`, set to `windows == 0` when a request is taken and to `left == 1` at each window, and branches on it in place of `left != 0`.

With the first two parts the refck domain met with 0.14 ns and `ack` still missed by 0.11 ns (fl-B). With all three, setup was 0.0623 ns at the slow corner and 1.5621 ns at the fast one, hold 0.1158 ns at the fast corner, with no routing violation (fl-C), and with the cell padding of the committed flow setup was 0.0529 ns and hold 0.1134 ns (fl-D). The logic bench passed on that RTL with 546 checks and no failure, and the reset test gave no unknown output.

The controller of the takeover added a divider on a refck path, since FREQ sizes each trickle step from what the last one moved the count. The three parts were carried over to it, the division was made iterative (six cycles, one quotient bit each), and FREQ judges a count 11 cycles after taking it. That RTL still missed by 0.459 ns in a 24-bit compare of the gain search (run rt-A), which the note on compares mapped as ripple chains describes with the changes that followed.
