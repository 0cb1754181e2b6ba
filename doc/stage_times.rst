Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores. We log the wall time of every stage of ``.ci/run`` and repeat the run pinned to two cores.

The figures below come from two runs of ``.ci/run`` on clean clones of main at commit d329cbc, each with a read-only copy of the shared folder beside it, an empty HOME and no standard input. The first ran on all 8 cores of the development machine. The second ran the same script under ``taskset -c 0,1``. Both ended SIGNOFF OPEN with exit status 0.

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
     - 22 s
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 4 s
     - 4 s
   * - views
     - draws the three csw_buf layouts and writes their LEF views
     - 2 s
     - 2 s
   * - extract
     - ``signoff extract`` of the three cells
     - 2 s
     - 3 s
   * - characterise
     - 300 transients in 6 ngspice processes, both Liberty files, the Verilog models and the T-unit report
     - 15 s
     - 31 s
   * - test
     - 235 unit tests, then ``signoff run signoff/clearswing.toml``
     - 34 s
     - 59 s
   * - whole run
     -
     - 78 s
     - 121 s

The characteriser printed 10.5 s of wall time and 0.178 s of ngspice time a transient on 8 cores, and 27.5 s and 0.174 s on 2 cores. The unit tests took 21 s and 22 s, most of it in the second simulation of tests/test_crosscheck.py.

The sign-off runs its checks side by side, so the longest check sets the rest of the test stage. The table gives each check's own wall time as signoff printed it in the same two runs.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores
     - 2 cores
   * - drc, three cells in one KLayout run
     - 11 s
     - 28 s
   * - abutment
     - 12 s
     - 32 s
   * - arcs, both corners
     - 8 s
     - 35 s
   * - logic, both corners
     - 7 s
     - 29 s
   * - lvs
     - 1 s
     - 3 s
   * - pex
     - 1 s
     - 3 s
   * - liberty
     - 1 s
     - 1 s

Projection for the full library
-------------------------------

The characterisation note works out the full library from the two-core cost of a transient. With the 5 by 5 grid it comes to about 15 minutes on two cores if every arc costs three times a csw_buf transient, and about 30 minutes if every arc also needs a second side state. signoff's arcs check took 35 s on two cores for the 24 arc edges of csw_buf, so the 276 arc edges of the library would take about 7 minutes if it grows in proportion. The routed block and the faults are not built yet and have no figure here.
