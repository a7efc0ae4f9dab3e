CI time table
=============

Wall time of each step of ``make test`` on a fresh clone with an empty HOME, taken on this machine with the
run held to two cores (``taskset -c 0,1``, so ``nproc`` gives 2). The CI limit is 60 minutes on two cores.

=============================  ==========  ===================================================
step                           time (s)    holds
=============================  ==========  ===================================================
cargo fetch                    2.0         crates into the clone's own cargo home
build of spirelay (release)    81.8        the library and the command, from nothing
``make test-rust``             6.4         60 Rust unit tests (before the two bench tests were added)
``make build``                 0.1         GDS, netlists and LEF of the ten sweep cells
``make check-layout``          0.5         own layout check, 30 items
``make check-capacitance``     6.4         ten Magic extractions, one after another
``make test-checks``           10.8        17 tests of the own check, each building the sweep
``make bench``                 2.5         ten ladder benches, one ngspice run each
``make signoff``               56.8        DRC, LVS, LEF, rebuilt views and the ``no_plane`` fault
total                          about 168
=============================  ==========  ===================================================

On all eight cores of the same machine ``make signoff`` takes about 21 s and the whole of ``.ci/run``
about a minute. No transient runs yet; the VCO benches will add the largest share (design review R12).
