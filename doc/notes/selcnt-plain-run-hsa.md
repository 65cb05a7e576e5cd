# selcnt: a plain ngspice run stopped at ff_cold on a refbuf device

## What failed

A scratch run of the window bench's decks with signoff's ff_cold header, started outside signoff, stopped with `u0 at current temperature ... is not positive` on the nshort bin of a two-finger refbuf nMOS, while the same deck runs under signoff.

## Cause

signoff starts ngspice with its own start-up file, which sets the compatibility mode `ngbehavior=hsa` that the kit's models expect. Without it the ff corner's model card for that bin gives invalid parameters at -40 C.

## Fix

Scratch runs point SPICE_USERINIT_DIR at a start-up file with the same lines as signoff's (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa). The three scratch runs at ss_hot made before the fix (sc-p0-ss, sc-pA-ss, sc-pB-ss) gave W within 0.02% of T of the signoff run rs-c6-win-ss_hot on the same cells, and they are marked as such in the select counter sweeps.
