# pd: stiff first gate loaded the replica flop

## What failed

With a stiff first gate (NAND of 3 µm series NMOS and 2 µm PMOS) driving the resistor and bank directly, the gate added about 8 fF to `fb` and the same to the output of the replica capture flop. The replica flop then drives more than the real capture flop in `ring_mux`, whose load is the mux's own `inj` input, and its clock-to-Q grows accordingly, which is an offset that the replica exists to avoid.

## First fix tried

A small NAND followed by a stiff inverter that drove the bank node high through its PMOS. The step per code rose to 9.3 ps at tt, and even a 12 µm PMOS only brought it to 6 ps, because the rising RC edge into the next inverter (0.42 µm NMOS) adds a large slope-dependent delay.

## Fix

The bank node is driven low, not high: a stiff inverter whose 3 µm NMOS pulls it down through the resistor, with a small gate and a tapering inverter before it and one inverter after it into the flop. The step went back to 4.1 ps at tt. In the final design the small gate is the 2/4 µm inverter after each copy of the mux stage, so neither `fb` nor the replica `inj` node carries any of the buffer.
