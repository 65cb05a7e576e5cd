* Behavioural detector input buffers

* Pass fb and ref straight through, so the behavioural detector sees them unbuffered.
.subckt pdin ref fb refd fbd vdd vss
vref ref refd 0
vfb fb fbd 0
.ends pdin
