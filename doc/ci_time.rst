CI time table
=============

Wall time of each step of ``.ci/run`` on a fresh clone with an empty HOME, taken on this machine with the
run held to two cores (``taskset -c 0,1``, so ``nproc`` gives 2), each step started alone by ``make``. The CI
limit is 60 minutes on two cores.

=============================  ==========  =====================================================
step                           time (s)    holds
=============================  ==========  =====================================================
cargo fetch                    2.3         crates into the clone's own cargo home
``make solver``                21.8        Python venv with scikit-fem, NumPy and SciPy
build of spirelay (release)    122.2       the library and the command, from nothing
``make test-rust``             23.9        Rust unit tests and the two bench tests
``make build``                 5.0         the device cells from the kit's PCells, then GDS,
                                           netlists and LEF of the 30 sweep cells, the VCO
                                           schematic and its three benches
``make check-layout``          6.7         own layout checks of the lines, rings and rppd cells
``make check-capacitance``     13.0        ten Magic extractions, one after another
``make test-checks``           26.6        tests of the own layout checks
``make test-field``            25.4        tests of the field solver
``make field``                 48.7        field solution at four widths, two grids and three
                                           stacks each
``make test-benches``          14.2        tests of the VCO measurement scripts
``make test-devices``          1.2         tests of the device table's generator
``make bench``                 7.1         ten ladder benches, one ngspice run each
``make signoff``               219.0       DRC, LVS, pex and LEF of the 30 cells, rebuilt views and
                                           four faults of the primitive sweep
``make signoff-vco``           117.6       the build and the device decks again, then the VCO
                                           schematic at three corners (three tran, six zin and
                                           six op runs), six faults, each rebuilt and run on
                                           its own row, and the hand sizing against them
total                          654.7
=============================  ==========  =====================================================

One tran run alone (``signoff sim signoff/vco.toml tran --corner slow_hot --schematic``, two cores) took
13.6 s; each covers two tune ends of 2 ns at a 0.5 ps step. The ``make signoff-vco`` line was timed again at
9de3e37, after the VCO faults were added; the other lines are from the earlier run. On all eight cores of the
same machine the whole of ``make test`` took 218 s at 9de3e37. No extracted transient exists yet (design review R12).
