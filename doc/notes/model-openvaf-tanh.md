# model: OpenVAF folded a scaled tanh step to -1

## What failed

The first ring module ran 4% fast in every deck that set the band law's slope (period1), while the same module alone with period1 at zero gave the right period. Printing the band code through the `lead` output showed -1 with every band bit at 0 V.

## Cause

The band code summed `8 * level(band3) + ... + level(band0)`, with `level(v) = 0.5 + 0.5 * tanh((v - 0.5) / 0.02)`. Each `level` alone returned 0, but OpenVAF returned -1 for `2 * level(...)` and for `2 * (0.5 + 0.5 * tanh(x))` wherever tanh saturated at -1 (OpenVAF as installed, checked in a scratch module one expression at a time).

## Fix

Every step in the module is the logistic function `1 / (1 + exp(-2 z))`, which equals 0.5 + 0.5 tanh(z), with z held within ±50, and tanh is not used.
