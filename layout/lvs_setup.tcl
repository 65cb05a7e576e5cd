# Netgen setup for the ring cells
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Drop the schematic's estimated wire loads, ideal capacitors that the drawn wiring replaces
ignore class "-circuit2 c"
