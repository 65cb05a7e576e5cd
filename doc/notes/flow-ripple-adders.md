# flow: the platform's adder map made ripple chains

## What failed

In the first flow run (fl-try1) the controller missed setup at the slow corner by 12.26 ns in the refck domain and by 0.36 ns in the div domain, where the 8-bit rise and fall counters of `ledam_divcount` could not settle within the 3.0 ns period.

## Cause

sky130hd's configuration sets ADDER_MAP_FILE, so synthesis extracts full and half adders and maps them to `fa` and `ha` cells. Every adder, incrementer and partial-product row then becomes a ripple chain, which replaces the Kogge-Stone carry chains that the flow's yosys script asks for. After floorplan the gain search's path was 22.1 ns long at the slow corner, and each counter bit waited for the carry of every bit below it.

## Fix

flow/config.mk sets ADDER_MAP_FILE empty. After floorplan the refck path fell from 12.52 to 7.08 ns short and the div path from 0.35 to 0.10 ns short (fl-synA). Two other settings were tried at the same stage and dropped. SWAP_ARITH_OPERATORS with hierarchical synthesis gave 16.34 ns short (fl-synB), and the slow Liberty file for synthesis with a 5 ns ABC target gave 7.11 ns short (fl-synC). The remaining refck miss is the gain search itself (see the note on the gain search's path).
