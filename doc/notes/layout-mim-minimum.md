# layout: XCp1 below the MIM PCell's minimum

## What failed

The replica bank's XCp1 (W = L = 1.7 µm in spice/ring.spice) came out of the kit's MIM PCell as a 2 µm unit, and its erased bottom-plate contact left slivers that failed capm.3, capm.5, via3.1 and met4.1.

## Cause

The kit's `sky130_fd_pr__cap_mim_m3_1` PCell raises any width or length below 2 µm to 2 µm.

## Fix

The script draws a unit below 2 µm from its layers (metal3 plate, capm, capm contact and metal4), with the PCell's enclosures. Magic DRC passes it, and the extraction reads it as `sky130_fd_pr__cap_mim_m3_1` with w = l = 1.7, which Netgen matches.
