Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores. We log the wall time of every stage of ``.ci/run`` and repeat the run pinned to two cores.

The figures below come from two runs of ``.ci/run`` on clean clones of main, each with a read-only copy of the shared folder beside it, an empty HOME and no standard input. The first ran at commit 740964f on all 8 cores of the development machine. The second ran at commit e4b7634, which changed only documents, under ``taskset -c 0,1``. The library then held csw_buf and csw_ls in three options each, drawn and extracted, and the schematic of csw_bias. Both ended SIGNOFF OPEN with exit status 0.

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
     - 16 s
     - 17 s
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 3 s
     - 3 s
   * - views
     - draws the six layouts and writes their LEF views
     - 3 s
     - 4 s
   * - extract
     - ``signoff extract`` of the six drawn cells
     - 2 s
     - 3 s
   * - characterise
     - 600 transients in 12 ngspice processes, both Liberty files, the Verilog models and the T-unit report
     - 17 s
     - 44 s
   * - sharing
     - ``make sharing``, 36 operating points and 8 load steps of two csw_bias
     - 53 s
     - 173 s
   * - test
     - 412 unit tests, then ``signoff run signoff/clearswing.toml``
     - 392 s
     - 1025 s
   * - whole run
     -
     - 487 s
     - 1269 s

The characteriser printed 13.8 s of wall time and 0.139 s of ngspice time a transient on 8 cores, and 39.8 s and 0.131 s on 2 cores. The unit tests took 126 s and 129 s, most of it in the bias, sharing and hand-check tests, whose ngspice runs use a 0.1 ns step.

The sign-off runs its checks side by side, so the longest check sets the rest of the test stage. In these runs the bias bench dominated. It ran at ten points (both corners at their own temperature and VCC and at the four range ends), and each run held 9 ngspice processes of power-up transients, 0.4 us or 3 us long at a 0.1 ns step. logic ran it once more for csw_bias, and the follower-sink fault repeated logic in its patched copy. The table gives each check's own wall time as signoff printed it in the same two runs.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores
     - 2 cores
   * - spec, the headroom bench in eight runs and the bias bench in ten
     - 138 s
     - 465 s
   * - logic, both corners and the bias bench for csw_bias
     - 138 s
     - 465 s
   * - faults, the follower-sink fault with its logic run
     - 126 s
     - 430 s
   * - arcs, both corners
     - 96 s
     - 449 s
   * - abutment
     - 69 s
     - 30 s
   * - drc, six cells in one KLayout run
     - 35 s
     - 29 s
   * - lvs
     - 2 s
     - 4 s
   * - pex
     - 2 s
     - 4 s
   * - liberty
     - 1 s
     - 2 s

The checks share the cores, so a check's time in this table includes the time it waited for the bias bench. On 2 cores the whole run took 21 minutes of the 60-minute budget.

Projection for the full library
-------------------------------

The characterisation note, section Cost and the full library, projects the characterisation of the full library from the two-core cost of a transient. signoff's arcs check took 48 s on two cores for the 72 arc edges of csw_buf and csw_ls at commit 235341c, before the bias bench shared the cores, so the 276 arc edges of the library would take about 3 minutes if it grows in proportion. The routed block and the other faults are not built yet and have no figure here. The CPU-seconds of every stage and check, and a projection of the whole run for the full library on 2 cores, are not measured yet (the design review note, section Third review of the plan, R21).
