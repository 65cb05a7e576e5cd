# model: the behavioural counter's states did not match the controller

## What failed

Decoding the next-state tables of the behavioural `selcnt` (model/behav) step by step gave the states 0001, 0011, 0111, 0110, 0100, 0000 at N = 6 and 0001, 0011, 0111, 1111, 1110, 1100, 0000 at N = 7, while the controller's count reads 0000, 0010, 0110, 1110, 1100, 1000 and 0000, 0001, 0011, 0111, 1110, 1100, 1000. Only N = 8 matched, which the first bring-up run used.

## Cause

The behavioural tables were written as a Johnson count of their own, before the controller's state table was fixed.

## Fix

The loop model's counter registers the controller's Gray states directly, with its next state and window from tables of state and ratio, and `div` is state bit 2, which rises and falls where the controller's count expects it at every ratio. The behavioural blocks stay as they were, for the mixed decks of the loop deck composer only.
