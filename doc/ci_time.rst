CI time table
=============

Wall time of each step of ``make test`` on a fresh clone with an empty HOME, taken on this machine with the
run held to two cores (``taskset -c 0,1``, so ``nproc`` gives 2). The CI limit is 60 minutes on two cores.

=============================  ==========  =====================================================
step                           time (s)    holds
=============================  ==========  =====================================================
cargo fetch                    1.9         crates into the clone's own cargo home
build of spirelay (release)    82.5        the library and the command, from nothing
``make test-rust``             6.6         60 unit tests and 2 bench tests, with their build
``make build``                 0.1         GDS, netlists and LEF of the ten sweep cells
``make check-layout``          0.5         own layout check, 30 items
``make check-capacitance``     5.4         ten Magic extractions, one after another
``make test-checks``           9.6         17 tests of the own check, each building the sweep
``make bench``                 2.0         ten ladder benches, one ngspice run each
``make signoff``               57.8        DRC, LVS, LEF, rebuilt views and the ``no_plane`` fault
total                          166.3
=============================  ==========  =====================================================

On all eight cores of the same machine ``make signoff`` takes about 21 s and the whole of ``.ci/run``
about a minute. No transient runs yet; the VCO benches will add the largest share (design review R12).
