# Cells drawn but not yet landed in the library

These modules were written in parallel for issue 3 (helpers' work: c2_2, c2_4, c3_1 in
`celement_drive.py` (a full copy of cells/celement.py with them added), c2r_1/c2s_1, ac2p_1/ac2m_1,
c2d_1, mpstage_1). Their layouts reached LVS match in the helpers' runs, but they had not been
through the whole test suite (abutment arrays, seeded faults, characterisation) when the session
ended, so they are kept out of the discovered library (`idleringbench/cells/`) to keep main green.
To land one: move its module into `idleringbench/cells/`, build it, run the tests.
