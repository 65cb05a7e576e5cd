# cp: string tests and variable names in control loops

## What failed

The first cp_current deck chose the code bits with `if $code eq g11` inside a `foreach`, and the branch was never taken, so every code ran with the bits of code 0. Once that was replaced, the figure names came out as `i_up_v045` with the code missing and an error "tag_: no such variable".

## Cause

ngspice evaluates the condition of `if` as a vector expression, and a string on either side does not compare as text. In `$tag_$vtag` the underscore is read as part of the variable name, so ngspice looked for a variable `tag_`.

## Fix

The loop runs over numbers (`foreach code 0 11 31 63`, 63 standing for trickle over code 31) and computes each bit with `floor`. Variable names that run into other text are written in braces, as in `{$tag}_$vtag`. Vectors that a loop keeps are made before the first `op`, as in pd: bench vectors lost between transients.
