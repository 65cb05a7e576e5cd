# flow: the gated analog controls had a 1 ns budget

## What failed

In fl-try1 the outputs `cp_en`, `inj_en` and `gate_en` missed their bound by up to 1.12 ns at the slow corner, although each is only a gate behind a register.

## Cause

Each of these outputs combines a refck register with `ref_lost` from the div domain, and the first SDC gave them an output delay of 2.0 ns against refck as well as 0.6 ns against div. A path from a div register to such a port became a crossing to refck, so its 3.0 ns crossing bound lost the 2.0 ns refck output delay and left 1.0 ns.

## Fix

These three outputs are now timed against div only, like `pump_up` and `pump_dn`, since `ref_lost` clears them from the div domain and `cp_en` follows the forced pump windows. A refck register that drives one of them is a crossing to div, bound to 3.0 ns less the 0.6 ns output delay. In fl-A the worst of them, `cp_en`, had 0.24 ns of slack.
