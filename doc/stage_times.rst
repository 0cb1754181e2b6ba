Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores. We log the wall time of every stage of ``.ci/run`` and repeat the run pinned to two cores.

The figures below come from two runs of ``.ci/run`` on clean clones of main at commit 235341c, each with a read-only copy of the shared folder beside it, an empty HOME and no standard input. The library then held csw_buf and csw_ls in three options each. The first run used all 8 cores of the development machine. The second ran the same script under ``taskset -c 0,1``. Both ended SIGNOFF OPEN with exit status 0.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - 8 cores
     - 2 cores
   * - system
     - checks the tools and installs missing system packages
     - 0 s
     - 0 s
   * - venv
     - creates .venv and installs gdstk, numpy and pytest
     - 20 s
     - 19 s
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 5 s
     - 3 s
   * - views
     - draws the six layouts and writes their LEF views
     - 4 s
     - 4 s
   * - extract
     - ``signoff extract`` of the six cells
     - 2 s
     - 3 s
   * - characterise
     - 600 transients in 12 ngspice processes, both Liberty files, the Verilog models and the T-unit report
     - 20 s
     - 44 s
   * - test
     - 327 unit tests, then ``signoff run signoff/clearswing.toml``
     - 53 s
     - 79 s
   * - whole run
     -
     - 104 s
     - 152 s

The characteriser printed 15.7 s of wall time and 0.169 s of ngspice time a transient on 8 cores, and 39.4 s and 0.130 s on 2 cores. The unit tests took 23 s and 20 s, most of it in the second simulations of tests/test_crosscheck.py and tests/test_headroom.py.

The sign-off runs its checks side by side, so the longest check sets the rest of the test stage. The table gives each check's own wall time as signoff printed it in the same two runs.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores
     - 2 cores
   * - drc, six cells in one KLayout run
     - 16 s
     - 19 s
   * - abutment
     - 22 s
     - 34 s
   * - arcs, both corners
     - 16 s
     - 48 s
   * - logic, both corners
     - 14 s
     - 42 s
   * - spec, the headroom bench in eight runs
     - 14 s
     - 41 s
   * - faults, the follower-sink fault with its logic run
     - 7 s
     - 8 s
   * - lvs
     - 2 s
     - 4 s
   * - pex
     - 2 s
     - 4 s
   * - liberty
     - 2 s
     - 1 s

Projection for the full library
-------------------------------

The characterisation note works out the full library from the two-core cost of a transient. With the 5 by 5 grid it comes to about 16 minutes on two cores if every arc costs three times the dearest csw_buf transient, and about 32 minutes if every arc also needs a second side state. signoff's arcs check took 48 s on two cores for the 72 arc edges of csw_buf and csw_ls, so the 276 arc edges of the library would take about 3 minutes if it grows in proportion. The routed block and the other faults are not built yet and have no figure here.
