# model: a node holding the derivative of the gated reference stalled the run

## What failed

The takeover pulled the ring's phase at a rate set by the rise of the gated reference, taken from an internal node whose voltage was ddt of the gate. Under the trapezoidal rule that node kept ringing at ±0.6 after the gate settled, so the pull went on through the whole reference high time and stopped the ring. Under Gear the run went on, but stopped with "Timestep too small, trouble with node slope" after 37.65 µs of a model run (a restart in PHASE), and a follower with a 2 ps lag in its place gave a share that changed with the largest time step (0.65 to 0.95 for 0.9 set).

## Cause

A derivative taken by the integration rule is not a state: it rings under trap and jumps where the gate's ramps meet their clipping, which Newton cannot follow.

## Fix

The deck gives the reference's slope as an input (`refd`, 1 over each rising edge, with breakpoints along the edge), and the window's opening rate is written from the angle's own rate. Nothing in the module is differentiated but its states. The remaining Gear rule keeps the stiff resets of the pull and hold states quiet.
