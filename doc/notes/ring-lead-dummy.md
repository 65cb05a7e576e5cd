# ring: p1 lead followed the corner with a MIM dummy

## What failed

With the replica stage scaled by 1.4 and a 6 µm MIM capacitor standing in for the gates on fb, the lead of p1 over fb was 3.4% to 3.7% of T at tt but 2.2% to 3.1% at ss_hot and 4.0% to 4.8% at ff_cold, close to both ends of the 2% to 5% window.

## Cause

fb carries the mux inputs, the detector's copy of them and the ck buffer, all gate capacitance, which moves with the corner and the Miller effect of the switching drains. A MIM capacitor does neither, so the replica's load and fb's load drifted apart with the corner.

## Fix

The dummy on p1 is now one copy of the mux's four fb transistors and of the ck buffer's input, each wired as an inverter like its original, plus a 3.5 µm MIM capacitor (26 fF) for the detector's share, with the replica at 1.37. In the ring bench the lead is now 2.75% to 4.45% of T over every corner, band and vctrl.
