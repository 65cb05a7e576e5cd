# pd: crowbar current of the fb copy

## What was seen

With the copy of the mux stage on fb running all the time, and its starving gates at the rails, the detector drew 221 µW at tt and 800 MHz against about 200 µW. Tying the fb copy's input low instead showed that the copy alone took 125 µW, nearly all of it crowbar current while the slow fb edge (400 ps) crossed the copy's full-strength stage.

## What was done

Gating only the tuning half (copies of M41 and M42 on `wind`) did not help (234 µW). The main half's pull-down switch that is described in the note on the stopped copies brought the detector to 173 µW. What remains from fb is charge that the fb edges couple into the copy's floating output through the PMOS gate-drain overlaps, about 50 µW. Stopping the copies' headers as well (a 4/8 µm `winb` driver for 100 fF of header gates) raised the power to 318 µW and was dropped.

The final design draws more than 0.2 mW, because each copy now carries the n0 load of the note on the copies that did not match the mux (about 65 fF, charged once a window) and the delay lines end in 4/8 µm stages. The figures at each corner are in the pd sweeps.

Note that the gate charge of the fb copy itself (about 55 fF of mux input devices) is drawn by the ring stage that drives fb, not by the detector's supply, and is not in these figures.
