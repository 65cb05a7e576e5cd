# pd: copies that did not match the mux

## What failed

The first lag bench with the real `ring_mux` put the balance at code 6 about 40 ps later than the mux's own tie at tt. The copies of the mux stage responded to fb 52 ps faster than the mux did and to inj 11 ps faster, and the flop copy's clock-to-Q was 20 to 26 ps longer than the capture flop's.

## Causes

- The copies drove only the next buffer, while the mux drives the first ring stage, its band bank and the n0 wire. A light output follows the input's threshold at once, so the slow fb edge (about 380 ps, 10 to 90%) switched the copy much earlier than it switches n0. The light output also swung faster during the inj edge and loaded inj_r through the gate-drain overlaps.
- The flop copy was clocked by a 0.84/1.68 µm inverter with a 49 ps edge, against 21 ps from refbuf.
- The two delay lines ran on opposite edges (a rising reference, a falling copy output), so the rise and fall delays of their inverters did not cancel, a difference of 28 to 37 ps.

## Fix

Each copy now carries a copy of the first ring stage's input devices and the 6 fF n0 wire (but not the band bank, which pd cannot follow). The delay line tapers to a 4/8 µm last stage, which gives a 31 ps clock edge, and the fb line follows the first inverter after the copy, so that both lines take a rising edge and each line drives a 3/3 µm first stage and a load of about 6 µm of gates. The rest of the offset at tt is centred with the fixed bank on the reference side, which holds 10 units instead of the 9 that would match code 6.
