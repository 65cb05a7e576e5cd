# pd_gain: reset edge not found at ss_hot

## What failed

pd_gain stopped at ss_hot with `meas trst when v(xpd.rst)=... failed` after the pulses at the balance of code 7.

## Cause

The bench searched for the rising reset from the moment `up` crossed half supply. At ss_hot the flops set about 800 ps after the raced `fb` edge, about 190 ps before `win` falls, and the output gates take about 400 ps more. The reset therefore rose (at the close of the window) before `up` reached half supply, and no later rise was found. The detector itself worked, since both flops set inside the window.

## Fix

The bench now searches for the reset from the opening of `win`. `reset_before_win_ps` can then be negative, which means that the window, not the detector's own reset, ends the pulses.
