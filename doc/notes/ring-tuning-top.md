# ring: fine range ran out at the top at ss_hot

## What failed

With the vctrl starving device an nfet_01v8_lvt of 6 µm at 0.5 µm length, the frequency at ss_hot rose only 14% to 19% from vctrl 0.85 to 1.25 V in the fastest band, against the 17% needed, and the fastest band reached only 844 to 848 MHz at 1.25 V. The bottom of the range had room to spare (27% below the frequency at vmid).

## Cause

The low threshold put the steep part of the tuning curve between 0.6 and 0.9 V. Above vmid the starving device was already in triode and the tuning half ran almost unstarved, so vctrl had little left to add.

## Fix

The vctrl device is an nfet_01v8 (standard threshold) of 12 µm, and the vpc generator's nfet is standard too, so that both sides keep their shape. The steep part now lies above vmid, the range at ss_hot is about -30% and +27%, and the fastest band reaches 880 MHz at ss_hot with the final 199 Ω damping. The price is a higher gain at vmid, about 1.3 to 1.6 per volt at tt, which the pump must be sized for.
