CI time table
=============

Wall time of each step of ``.ci/run`` on a fresh clone with an empty HOME, taken on this machine with the
run held to two cores (``taskset -c 0,1``, so ``nproc`` gives 2), each step started alone by ``make``. The CI
limit is 60 minutes on two cores.

=============================  ==========  =====================================================
step                           time (s)    holds
=============================  ==========  =====================================================
cargo fetch                    1.9         crates into the clone's own cargo home
``make solver``                13.8        Python venv with scikit-fem, NumPy and SciPy
build of spirelay (release)    88.5        the library and the command, from nothing
``make test-rust``             24.2        Rust unit tests and the two bench tests
``make build``                 3.2         the device cells from the kit's PCells, then GDS,
                                           netlists and LEF of the sweep cells, the VCO
                                           schematic, its benches and its layout
``make check-layout``          5.3         own layout checks of the lines, rings and rppd cells
``make check-vco-layout``      5.6         the build again, then the VCO block's plane, ring and
                                           rppd ties
``make check-vco-leads``       3.8         the build again, then the VCO's RF leads
``make check-capacitance``     9.3         ten Magic extractions, one after another
``make vco-capacitance``       9.2         Magic on the VCO whole and without its lines
``make test-checks``           70.6        tests of the own layout checks, the VCO's among them
                                           (each builds the block once and mutates copies)
``make test-field``            16.0        tests of the field solver
``make field``                 29.6        field solution at four widths, two grids and three
                                           stacks each
``make test-benches``          11.8        tests of the VCO measurement scripts
``make test-devices``          0.9         tests of the device table's generator
``make bench``                 5.2         ten ladder benches, one ngspice run each
``make signoff``               161.1       DRC, LVS, pex and LEF of the sweep cells, rebuilt
                                           views and four faults of the primitive sweep
``make signoff-vco``           215.8       the build and the device decks again; the VCO
                                           schematic at three corners with its six faults; the
                                           hand sizing against it; then the VCO layout: DRC
                                           18 s, LVS 11 s, LEF, the rebuilt views and the two
                                           layout faults 55 s
total                          675.8
=============================  ==========  =====================================================

The table is from one run of each step on a clean clone of 17a8584 (``git clone``, empty HOME, ``taskset -c
0,1``). The later commits of the same work add the cell-metal GDS to the lead check and a few tests; they were
not timed on two cores.

One tran run alone (``signoff sim signoff/vco_schematic.toml tran --corner slow_hot --schematic``, two cores, timed before the layout) took
13.6 s; each covers two tune ends of 2 ns at a 0.5 ps step. On all eight cores of the same machine the whole of ``make test``
took 218 s at 9de3e37, before the layout.

Since then the extraction work added ``make kpex`` (the klayout-pex venv, about 20 s), ``make pex`` (klayout-pex
on one core, the kit's unsimplified LVS, the finger check and the netlist writer: 113 s held to two cores, with
nothing to rebuild), the spec rows of ``signoff/vco.toml`` on the extracted netlist and the mc bench's 40 samples
in both configurations. A whole ``.ci/run`` on a clean clone of 4f38d88 with an empty HOME, held to two cores
(``taskset -c 6,7``, while other runs used the machine's other cores), took 1299 s, ``make test`` 1245 s. In
that run signoff timed its own groups: the schematic configuration's spec 230 s and faults 108 s, the layout
configuration's spec on the extracted netlist 222 s, faults 67 s, DRC 21 s, LVS 13 s and pex 13 s. The steps
were not timed one by one on two cores again. On eight cores ``make test`` took 604 s at 6fc1e20.

