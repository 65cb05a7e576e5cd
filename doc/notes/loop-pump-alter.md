# Pump deck altered sources it did not define

The loop bench had never got past its first deck. The pump deck defined its gain sources as `vg0` to `vg4` but altered `vgcp_gain0` to `vgcp_gain4`, because the loop built the source name from the bit's net name. ngspice stopped with "no such device or model name vgcp_gain0".

The gain bits now come from the same control helper as every other static input, so each source is `v` plus its net name (`vcp_gain0`), and the alters use that name. tests/test_loopbench_decks.py builds every deck that the bench writes and checks that each `alter` and `alterparam` names a source or parameter that the deck defines.
