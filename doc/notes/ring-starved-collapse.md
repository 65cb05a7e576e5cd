# ring: starved stages collapsed to a small oscillation

## What failed

The first ring had one inverter per stage with both sources starved in series: a vctrl nfet and a vbn mirror under the nfet, a vpc pfet and a vbp mirror over the pfet. With the fixed share alone carrying the current (vctrl at 0.45 V), the three stages settled into a small oscillation about mid-supply instead of switching rail to rail. At ff_cold fb swung only 0.42 to 1.57 V, and the frequency rose as vctrl fell (1504 MHz at 0.45 V against 961 MHz at 0.85 V), so the tuning curve was not monotonic.

## Cause

Near its threshold an inverter conducts on both sides, and with a current source under each side neither device can change its current, so the output hardly moves until the input has left the middle. With three stages and slow edges the inputs spend most of the period there, the stage gain at the oscillation frequency falls below what a ring needs, and the ring runs as a linear oscillator of small amplitude. A decoupling capacitor on the starved nodes restored the gain but turned the ring into a supply-starved one whose swing shrank with vctrl (fb from 0.18 to 1.48 V).

## Fix

Each stage is split in two halves on the same input and output. The main half is damped straight to the rails, so the swing stays rail to rail and the ring runs at every vctrl. The tuning half is damped to nodes that vctrl and vpc starve, with the fixed share from vbn and vbp beside them, and sets the fine range.
