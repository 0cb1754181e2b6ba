Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores. We log the wall time of every stage of ``.ci/run`` and repeat the run pinned to two cores.

The figures below come from two runs of ``.ci/run`` on clean clones of main at commit b860c5a, each with a read-only copy of the shared folder beside it, an empty HOME and no standard input. The first ran on all 8 cores of the development machine. The second ran the same script under ``taskset -c 0,1``. Both ended SIGNOFF OPEN with exit status 0.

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
     - 21 s
     - 21 s
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 4 s
     - 3 s
   * - views
     - draws the three csw_buf layouts and writes their LEF views
     - 1 s
     - 2 s
   * - extract
     - ``signoff extract`` of the three cells
     - 3 s
     - 3 s
   * - characterise
     - 300 transients in 6 ngspice processes, both Liberty files, the Verilog models and the T-unit report
     - 14 s
     - 28 s
   * - test
     - 228 unit tests, then ``signoff run signoff/clearswing.toml``
     - 36 s
     - 60 s
   * - whole run
     -
     - 79 s
     - 117 s

The characteriser printed 10.2 s of wall time and 0.172 s of ngspice time a transient on 8 cores, and 24.0 s and 0.160 s on 2 cores. Two earlier pinned runs of the same characterisation gave 0.174 s and 0.183 s a transient. The unit tests took 22 s and 24 s, most of it in the second simulation of tests/test_crosscheck.py.

The sign-off runs its checks side by side, so the longest check sets the rest of the test stage. The table gives each check's own wall time as signoff printed it in the same two runs.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores
     - 2 cores
   * - drc, three cells in one KLayout run
     - 10 s
     - 28 s
   * - abutment
     - 12 s
     - 30 s
   * - arcs, both corners
     - 7 s
     - 34 s
   * - logic, both corners
     - 7 s
     - 30 s
   * - lvs
     - 1 s
     - 2 s
   * - pex
     - 1 s
     - 2 s
   * - liberty
     - 1 s
     - 1 s

Projection for the full library
-------------------------------

The characterisation note works out the full library from the two-core cost of a transient. With the 5 by 5 grid it comes to about 16 minutes on two cores if every arc costs three times the dearest csw_buf transient, and about 32 minutes if every arc also needs a second side state. signoff's arcs check took 34 s on two cores for the 24 arc edges of csw_buf, so the 276 arc edges of the library would take about 7 minutes if it grows in proportion. The routed block and the faults are not built yet and have no figure here.
