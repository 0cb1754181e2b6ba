Stage times
===========

CI runs the whole library from a clean clone, so its time grows with every cell, corner and bench. The budget is 60 minutes on the smallest CI machine of 2 cores, and the full library must project to at most 45 minutes there. ``.ci/run`` logs the wall time and the CPU-seconds of every stage, and we repeat the run pinned to two cores.

CI stages
---------

The stage figures come from two runs of ``.ci/run`` at commit 848596e on clean clones of main, each with a read-only copy of the shared folder beside it, an empty HOME and no standard input. The first used all 8 cores of the development machine, and the second ran under ``taskset -c 0,1``. The library held csw_buf and csw_ls in three options each, drawn and extracted, and the schematic of csw_bias. Both ended SIGNOFF OPEN with exit status 0. The CPU-seconds are the user and system time of each stage's finished children.

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - 8 cores, wall
     - 8 cores, CPU-s
     - 2 cores, wall
     - 2 cores, CPU-s
   * - system
     - checks the tools and installs missing system packages
     - 0 s
     - 0
     - 0 s
     - 0
   * - venv
     - creates .venv and installs gdstk, numpy and pytest
     - 23 s
     - 22
     - 26 s
     - 25
   * - devices
     - sizes the rppd bodies in ngspice and exports the device bodies with KLayout
     - 5 s
     - 5
     - 5 s
     - 5
   * - views
     - draws the six layouts and writes their LEF views
     - 5 s
     - 5
     - 4 s
     - 5
   * - extract
     - ``signoff extract`` of the six drawn cells
     - 3 s
     - 6
     - 4 s
     - 5
   * - characterise
     - 600 transients in 12 ngspice processes, both Liberty files, the Verilog models and the T-unit report
     - 27 s
     - 128
     - 57 s
     - 106
   * - sharing
     - ``make sharing``, 36 operating points and 8 load steps of two csw_bias
     - 19 s
     - 133
     - 55 s
     - 107
   * - test
     - 516 unit tests, then ``signoff run signoff/clearswing.toml``
     - 165 s
     - 650
     - 369 s
     - 637
   * - whole run
     -
     - 247 s
     - 949
     - 520 s
     - 890

The characteriser printed 0.167 s of ngspice time a transient on 2 cores. The unit tests took 83 s of wall time on both machines, because they run one after another.

signoff checks
--------------

signoff runs its checks side by side, so the time of a check inside the whole run includes the time it waited for the others. We therefore timed each check alone with ``/usr/bin/time -f '%e %U %S' signoff run signoff/clearswing.toml --only CHECK`` at commit 832fa68, in the clean clone of its 8-core CI run after that run had finished, first on all 8 cores and then under ``taskset -c 0,1``. While the checks ran on cores 0 and 1, another CI run was pinned to cores 2 and 3. The code of the checks is the same at 832fa68 and 848596e, apart from the sharing bench, which is a CI stage and not a check.

.. list-table::
   :header-rows: 1

   * - check
     - 8 cores, wall
     - 8 cores, CPU-s
     - 2 cores, wall
     - 2 cores, CPU-s
   * - lock
     - 1.1 s
     - 1.9
     - 1.3 s
     - 1.4
   * - drc, six cells in one KLayout run
     - 10.2 s
     - 23.9
     - 19.8 s
     - 28.9
   * - abutment, 78 junctions
     - 18.0 s
     - 37.8
     - 26.0 s
     - 46.7
   * - lvs
     - 1.9 s
     - 5.5
     - 3.5 s
     - 5.2
   * - pex
     - 1.7 s
     - 5.2
     - 3.5 s
     - 5.2
   * - lef
     - 1.2 s
     - 2.1
     - 1.2 s
     - 1.4
   * - original
     - 1.2 s
     - 2.1
     - 1.4 s
     - 1.5
   * - routed, no block yet
     - 1.1 s
     - 2.0
     - 1.4 s
     - 1.5
   * - logic, both corners and the bias bench for csw_bias
     - 15.9 s
     - 108.1
     - 56.0 s
     - 105.4
   * - liberty
     - 1.5 s
     - 2.5
     - 1.6 s
     - 1.8
   * - arcs, both corners
     - 8.7 s
     - 32.4
     - 15.8 s
     - 26.5
   * - spec, headroom in 8 runs, bias in 10 and startup in 12
     - 57.7 s
     - 437.5
     - 178.6 s
     - 353.0
   * - rebuilt
     - 1.1 s
     - 2.0
     - 1.5 s
     - 1.5
   * - goals, nothing to judge
     - 0.8 s
     - 1.8
     - 1.0 s
     - 1.2
   * - faults, the follower-sink fault
     - 24.7 s
     - 124.1
     - 51.0 s
     - 90.0

- The checks alone add up to 789 CPU-s on 8 cores and 671 on 2. The 8-core figures are higher because several ngspice processes then share each physical core.
- The logic check runs the bias bench at the ten points of the bias rows, which is most of its time. In a trial configuration with csw_buf_50 alone, its logic at both corners took 2.6 CPU-s, and a sequence of 32 vectors cost 0.3 CPU-s more than the default 3 steps.
- Alone, the faults check first runs the whole logic check on a clean copy. Inside the whole run it took 9 s of wall time on 2 cores, because the fault names its cheapest catching item (the X2_N logic item of csw_ls_50 at typ) and the patched copy simulates that cell and corner only.
- spec is the dearest check. The startup bench takes about 20 CPU-s at each of its 12 points and the bias bench 6 to 16 at each of its 10. The headroom bench took 2 to 4 s of wall time at each of its 8.

Projection for the full library
-------------------------------

The full library has 35 cells, three planted faults, the routed block with the exerciser and the demonstrator, and the demonstrator's exhaustive run. We scale each measured 2-core cost by what drives it. Figures not yet measured (the routed block's flow and checks and the exhaustive run) are estimates and marked so.

.. list-table::
   :header-rows: 1

   * - part
     - measured on 2 cores (CPU-s)
     - scaled by
     - projected (CPU-s)
   * - venv, devices, views, extract
     - 40
     - views and extraction with the cell count (6 to 35)
     - 90
   * - characterise
     - 106 (600 transients)
     - 3,450 transients of the design review's 276 arc edges at 0.167 s, 1.5 times dearer on average (csw_ls cost 8% more than csw_buf with one more npn13G2, so csw_mux4 is taken at 2 and the others at 1.3), and a second side state on a quarter of the arcs
     - 1,100
   * - sharing
     - 107
     - fixed
     - 107
   * - unit tests
     - about 85
     - layout and view tests grow with the cells
     - 120
   * - drc
     - 28.9
     - cell count
     - 170
   * - abutment
     - 46.7 (78 junctions)
     - junctions, up to signoff's 500
     - 300
   * - lvs, pex, lef, original, liberty, rebuilt and the rest
     - 21
     - cell count
     - 120
   * - logic
     - 105
     - the bias bench stays at about 90, and 35 cells at two corners are taken at 3 CPU-s each for the widest vector sequences
     - 300
   * - arcs
     - 26.5 (72 arc edges)
     - 276 arc edges at twice the cost each, and the latch and divider constraints
     - 270
   * - spec
     - 353
     - startup and bias fixed, headroom ten times for the wider cells, the toggle bench on csw_div2 (3 options, 2 corners, about 10 transients of 3 CPU-s each) and the term bench
     - 660
   * - faults
     - 9 in the whole run
     - three faults, each on its cheapest item
     - 40
   * - routed block, flow and checks
     - not built
     - estimate: OpenROAD on about 200 instances to route and GDS, then signoff's DRC and LVS of the block
     - 520
   * - demonstrator, exhaustive run and carry path
     - not built
     - estimate: 2^21 vectors in Icarus on the routed netlist and one ngspice run of the worst carry path
     - 360
   * - whole run
     - 890
     -
     - 4,160

The 2-core run at commit 848596e used 890 CPU-s in 520 s of wall time, 86% of two cores. At the same share the projected 4,160 CPU-s take 40.5 minutes on two cores, under the 45 minutes of the budget.

- The projection holds because the three bias benches now solve operating points or take their ramps only at the points of their rows. Before this change the bias bench alone took 106 to 119 CPU-s at each of its ten points, where it now takes 6 to 16, and ``make sharing`` took 469 CPU-s, where it now takes 93.
- The largest uncertainties are the routed block, whose flow time we have not measured on our platform, and the characterisation of csw_mux4. If every arc cost three times a csw_buf transient and needed a second side state, characterisation alone would reach 3,460 CPU-s and the whole run about 63 minutes, so the cost of a csw_mux4 transient is measured as soon as the cell exists.
- The kit's full DRC with density on the finished macro is a make target of its own and is not in CI.

With the drawn csw_bias
-----------------------

Drawing csw_bias put its extraction under the bias, startup and headroom benches, added the sharing rows and the VBN-short fault, and added a 163-site cell to the abutment check. We measured again at commit 1253496 on two cores: ``.ci/run`` under ``taskset -c 2,3`` on a clean clone, and each check alone under ``taskset -c 0,1`` in the clean clone of that commit's 8-core CI run, the two at the same time.

.. list-table::
   :header-rows: 1

   * - part
     - 2 cores, wall
     - 2 cores, CPU-s
     - before, CPU-s
   * - characterise stage
     - 75 s
     - 140
     - 106
   * - sharing stage
     - 156 s
     - 308
     - 107
   * - test stage
     - 689 s
     - 1,259
     - 637
   * - whole run
     - 967 s
     - 1,755
     - 890
   * - spec check alone
     - 476.0 s
     - 943.0
     - 353.0
   * - logic check alone
     - 112.3 s
     - 212.3
     - 105.4
   * - abutment check alone, 105 junctions
     - 70.3 s
     - 120.4
     - 46.7
   * - faults check alone, two faults
     - 126.8 s
     - 233.4
     - 90.0

The benches cost more on the extraction than on the schematic, and the sharing stage now reads the extraction too. Scaled as in the projection above, with spec at 1,250 CPU-s, logic at 410, abutment at 573 for 500 junctions, the sharing stage at 308 and the other parts as before, the full library comes to 5,440 CPU-s, about 50 minutes on two cores at the 91% use of this run. That is over the 45 minutes of the budget, and it stays open in the pending list until the benches on the extraction and the sharing stage are made cheaper. The whole 2-core run of the present library took 967 s, well inside the 60-minute limit.


csw_bias as the fixture and csw_mux4
------------------------------------

The extracted csw_bias now feeds VBN in every cell's fixture, in our characterisation and in signoff's logic and arcs checks, and csw_mux4 joined the library in three options. The bias cell's 27 npn13G2, 25 rppd bodies and 788 extracted capacitors are solved at every time point of every transient, so a characterisation transient costs about seven times as much as with the plain reference.

We measured ``.ci/run`` under ``taskset -c 2,3`` on a clean clone at commit ee0529a, before csw_mux4, while other work ran on the other cores. Its only failure was the rebuilt check, because the committed Liberty of that commit was still characterised at reltol 1e-4 (commit 1239308 regenerated it). Each check alone was timed under ``taskset -c 2,3`` in the clean clone of commit 4e27366, with the same commands as above.

.. list-table::
   :header-rows: 1

   * - part
     - 2 cores, wall
     - 2 cores, CPU-s
     - at commit 1253496, CPU-s
   * - venv, devices, views, extract
     - 94 s
     - 43
     - 40 (at 848596e)
   * - characterise stage, 600 transients
     - 524 s
     - 699
     - 140
   * - sharing stage
     - 115 s
     - 228
     - 308
   * - test stage
     - 562 s
     - 1,032
     - 1,259
   * - whole run
     - 1,295 s
     - 2,002
     - 1,755
   * - drc check alone
     - 19.8 s
     - 29.8
     - 28.9 (at 832fa68)
   * - abutment check alone, 105 junctions
     - 66.7 s
     - 112.2
     - 120.4
   * - logic check alone
     - 111.0 s
     - 207.6
     - 212.3
   * - arcs check alone
     - 80.4 s
     - 144.2
     - 26.5 (at 832fa68)
   * - spec check alone, before the startup bench change
     - 578.5 s
     - 910.4
     - 943.0
   * - faults check alone, two faults
     - 109.6 s
     - 202.9
     - 233.4

- A characterisation transient cost 1.17 CPU-s on two cores, against 0.17 s with the plain reference. The characterise stage now holds most of the run's growth.
- The arcs check costs 5.4 times as much, because every item simulates the bias cell too. The logic check barely moved, because its transients are short and the bias bench dominates it.
- The sharing stage fell from 308 to 228 CPU-s once ``make sharing`` left the points of the sharing rows to signoff. In a pinned trial on cores 6 and 7, the spec check fell from 1,044 to 657 CPU-s once the startup bench ran only the ramps of the rows read at each point.

With csw_mux4 the characterisation holds 2,400 transients, 1,800 of them for the three multiplexers, whose select arcs also run longer windows. In ``.ci/run`` at commit 32c6e87 under ``taskset -c 6,7``, while our own sign-off runs used cores 0 to 5, the characterise stage alone took 2,308 s of wall time (1.91 s of ngspice time a transient), and the whole run took 4,669 s with 8,685 CPU-s, of which the characterise stage used 4,449 and the test stage 3,952. At full use of two cores that is still 72 minutes, over the 60-minute CI limit. The same commit's liberty items failed for want of the select arcs of the inverted sense, which commit 3779be4 added.

Scaled as in the projection above, the full library now comes to about 9,750 CPU-s on two cores, some 90 minutes at the use of these runs. The largest part is the characterisation of 3,450 transients at 1.17 CPU-s each and 1.3 times that for the wider cells, about 5,250 CPU-s. The arcs check grows to about 820 CPU-s and the logic check to about 500. This is over the 45 minutes of the budget and over the 60-minute CI limit, so the budget row stays open. Characterising on a plain reference would save about 4,000 CPU-s but gave arcs errors of up to 24% against the extracted bias cell (the characterisation note, section The bias cell as the fixture). A smaller grid is no way out either, because dropping any one slew or load from the 5 by 5 grid left interpolation errors of 2 to 8 times the arcs check's allowance at the dropped points, measured on the characterisation at commit a618c17. The next section answers the cost of the characterisation with a linear model of the extracted bias cell.

The linear bias model
---------------------

The characteriser now feeds VBN from a linear model of the extracted csw_bias (the characterisation note, section Linear model of the bias cell), while signoff's logic and arcs checks keep the extracted cell. csw_bias also gained its compensation capacitor, the ringing row and the compensation_removed fault, and csw_mux4 came back into the library. We ran ``.ci/run`` at commit f8553c3 on a clean clone under ``taskset -c 0,1`` with a read-only copy of the shared folder, an empty HOME and no standard input, while other work used cores 2 to 7. It ended SIGNOFF OPEN with exit status 0.

.. list-table::
   :header-rows: 1

   * - stage
     - 2 cores, wall
     - 2 cores, CPU-s
     - at commit 32c6e87, CPU-s
   * - venv, devices, views, extract
     - 43 s
     - 45
     - 43 (at ee0529a)
   * - characterise, 2,400 transients
     - 430 s
     - 835
     - 4,449
   * - sharing
     - 133 s
     - 258
     - 228 (at ee0529a)
   * - test
     - 2,213 s
     - 4,039
     - 3,952
   * - whole run
     - 2,819 s
     - 5,177
     - 8,685

- A characterisation transient took 0.341 s of ngspice time, against 1.91 s at commit 32c6e87 with the extracted csw_bias in every transient.
- Inside the whole run the logic check took 944 s of wall time, the spec check 1,664 s and the arcs check 1,968 s, side by side on the two cores. The arcs check simulates 1,554 items, each on the extracted csw_bias, and the three checks now hold most of the run.
- The unit tests took 142 s of wall time.

The run used 47 minutes of the 60 of CI, at 92% of two cores. The 45 minutes of the budget for the full library are still out of reach. The characterisation of the full library now projects to about 1,200 CPU-s, but signoff's logic, arcs and spec checks grew by about 3,000 CPU-s with csw_mux4 alone, and each of the 22 cells still to come adds its own share on the extracted csw_bias. That cost is set by signoff's fixture, which the specification fixes, so the budget row stays open.

