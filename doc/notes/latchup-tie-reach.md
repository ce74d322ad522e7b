# N+Activ beyond the 20 um of LU.b at the right end of the gm reference

LU.b asks that every portion of N+Activ in PWell lie within 20 um of a substrate tie. The gm reference's NMOS row ends at the right with XNpush and the negr's tail switches, and the nearest ties to them were the mirror array's lowest tie row above and the reference's H2 tie, which ends at x = 93.1 um. The far corner of the widest switch lay 21.53 um from a tie (lanvara/latchup.py on e60eac2's drawing).

The kit's KLayout deck, which `signoff run signoff/core.toml` runs for drc, reads LU.b by whole shape: it keeps only the N+Activ shapes that no sized tie touches. Each switch's active reached within 20 um of a tie with some part, so drc passed.

A ptap1 14 um long now lies under the vss track of band H3, below the switches, strapped to that track, which runs on to it from the reference's left end. The farthest part of N+Activ in the core now lies 14.50 um from a tie, in the middle of the reference's NMOS row. `make latchup` measures each part (lanvara/latchup.py), and tests/test_latchup.py runs it on the drawn core at every `make test`, with two strips of known reach. On the changed drawing `make pex` gave every RF net the same wiring as before to 0.01 fF. Only the reference's and the DAC's nets and the supplies moved: the vss track, now 24 um longer beside the reference's pgate track, adds 1.5 fF to pgate's 145 fF of wiring, and no other signal net moved by more than 0.05 fF. signoff's drc and lvs passed on it (`signoff run signoff/core.toml --only drc,lvs`).
