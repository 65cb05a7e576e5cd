# layout: first cells drawn at twice their size

## What failed

The first `ring_stage` had its wiring drawn at twice the coordinates of its devices, so no strap met a contact.

## Cause

Magic's `box values` prints the box in internal units of 5 nm but reads plain numbers in lambda (10 nm). The script read the device boxes in one unit and drew the wiring in the other.

## Fix

The script writes every box as internal units with the `i` suffix (`box values 200i 200i 400i 400i`), and reads boxes with `box values` as before.
