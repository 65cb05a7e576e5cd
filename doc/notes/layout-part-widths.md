# layout: wide mux devices drawn narrower than the schematic

## What failed

The first `ring_mux` was clean in Magic DRC and Netgen reported "Circuits match uniquely", but with property errors on eight wide devices: M1 and M210 came out at 25 µm against 28, M16, M37, M39 and M41 at 8 µm against 9, and M135 and M136 at 15 against 16. `make layout` still printed a match, since it only looked for the final line.

## Cause

The script splits a device wider than 6 µm into equal parts. With W read as an integer from the row table, Tcl divided it as integers (28 / 5 = 5), so each part lost the fraction.

## Fix

The split converts W to floating point before dividing and formats the part width without a trailing zero, so 28 µm is drawn as five parts of 5.6 µm. `make layout` now fails when Netgen reports any property error.
