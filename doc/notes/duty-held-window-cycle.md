# duty: the held window cycle skewed the period search

## What failed

On the ring with the reference takeover, the duty bench stopped at tt and at ss_hot. At tt the `vctrl` search at N = 8 did not reach 800 MHz in five steps (run ny-duty-tk-tt): 6.4 mV more `vctrl` moved the fitted frequency by 0.05%, and the next secant step overshot to 978 MHz. At ss_hot the period still moved by 0.037% a reference cycle after eight cycles (run ny-duty-tk-ss_hot).

## Cause

The search runs with `inj_en` high and the reference held low. The takeover mux then holds n0 off in every window cycle until the hold-off ends, so that cycle comes out about 320 ps longer than the others at tt (1505 ps against 1185 ps). A straight fit through one reference cycle of fb edges weighs that one long period by where it falls, so the fitted period jumped from one reference cycle to the next. With the long period taken out, the natural period still settles with a time constant of about 35 ns after each `vctrl` step, and at tt it moved by 0.03% a cycle eight cycles after the step (run ny-duty-tk2-tt).

## Fix

The search and the settling test now take the mean of the reference cycle's periods with the longest one left out, which is the ring's natural period that the loop matches to the reference. At ss_hot the natural period settles with a time constant of about 60 ns, and it still moved by 0.023% a cycle 16 cycles after the last step (run ny-duty-rc1-ss_hot). The settling test therefore allows 24 reference cycles and stops once the period moves by less than 0.03% a cycle, and the reference is matched to the period that the last three fits approach, taking their changes to shrink geometrically. At ss_hot that adds 0.14% to the last fit at N = 8 (run ny-duty-rc2-ss_hot).
