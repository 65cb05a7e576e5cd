# pd: trim step spread over corners

## What was seen

The first trim bank hung binary MIM units (1 µm by 1 µm, 2.65 fF at tt) on the output of the gated NAND, with the NAND's own drive setting the step. The step per code was 4.1 ps at tt but 6.9 ps at ss_hot and 2.2 ps at ff_cold.

## Cause

Everything that sets the step moves the same way at the corners. The unit capacitance is 3.46 fF at ss_hot and 1.98 fF at ff_cold (+31% and -25%), and the drive strength of the NAND falls at ss, 1.71 V and 125 °C while it rises at ff, 1.89 V and -40 °C.

## What was done

The bank node is now driven through a kit poly resistor (res_high_po_0p35, 1.9 µm, about 2.9 kΩ at tt) from a stiff inverter, so that the resistor rather than the MOS drive sets most of the step. The resistor moves by only +15% and -13% over the corners. In the final design the step is 5.9 ps at ss_hot, 4.2 ps at tt and 2.5 ps at ff_cold. The rest of the spread comes from the MIM corners and cannot be removed with the ports that `pd` has (no bias input).

The controller's TRIM search finds the code from `won`, so the step sets only the resolution and the range. About code 6 the range is -32 to +53 ps at ss_hot, -22 to +36 ps at tt and -15 to +23 ps at ff_cold.
