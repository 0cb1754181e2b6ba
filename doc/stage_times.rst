Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores. We log the wall time of every stage of ``.ci/run`` and repeat the run pinned to two cores.

The figures below come from two runs of ``.ci/run`` on clean clones of main at commit aadcfb7, each with a read-only copy of the shared folder beside it and an empty HOME. The first ran on all 8 cores of the development machine. The second ran the same script under ``taskset -c 0,1``.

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
     - 18 s
     - 18 s
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 3 s
     - 4 s
   * - views
     - draws the three csw_buf layouts and writes their LEF and Verilog views
     - 2 s
     - 3 s
   * - test
     - 142 unit tests, then ``signoff run signoff/clearswing.toml``
     - 14 s
     - 26 s
   * - whole run
     -
     - 37 s
     - 51 s

The sign-off runs its checks side by side, so the longest check sets the test stage. The table gives each check's own wall time as signoff printed it in the same two runs.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores
     - 2 cores
   * - drc, three cells in one KLayout run
     - 9 s
     - 16 s
   * - abutment
     - 11 s
     - 24 s
   * - logic, both corners
     - 4 s
     - 20 s
   * - lvs
     - 1 s
     - 2 s
   * - pex
     - 1 s
     - 2 s

On two cores the run needs under a minute, which leaves almost the whole budget to characterisation, the benches and the routed block. The venv stage depends on the package index and varies from run to run.
