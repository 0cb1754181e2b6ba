Headroom
========

Every npn13G2 of the library must keep its collector-emitter voltage at or under 1.5 V, and its base-collector forward bias at or under 0.4 V, in every settled state with VCC in its range. A device carrying at least 1% of its cell's tail current must also keep 0.3 V of Vce, so that it stays out of saturation. The three rows are locked in the specification as headroom.vce_max_v, headroom.vce_min_v and headroom.vbc_max_v.

The bench
---------

The headroom bench is ``python -m clearswing.benches.headroom``. signoff runs it as a command bench at the typical and the slow corner, each at 0 C and 125 C with VCC at 3.135 V and 3.465 V, which makes eight runs.

In each run the bench reads every cell of the sign-off configuration, the [library] list and every [[cell]] entry, so a new cell joins it without any change to the bench. For every cell with a layout it takes the extracted netlist from build/extracted, and a cell with no layout yet is taken from its schematic. The report names the source of each cell. For every logic cell the bench builds one ngspice deck. The deck holds the corner's model header from signoff, the cell, VCC at the run's supply and the cell's own VBN fixture. The deck solves one operating point for every input state. Each legal input pair is driven true high and true low at the input levels of the configuration, and every combination of the pairs is one state. The cells run side by side, one ngspice process and one thread each, in their own run folders.

The states run with ngspice's own sparse solver. An idle branch of csw_mux4 left one state without a solution at typ, 125 C and 3.135 V, where KLU solved it, and KLU in turn failed on other points. A cell whose run fails is therefore solved once more with KLU, in a run folder of its own, and the bench stops only when both fail. On the states that both solved, the two agreed within 0.1 uV.

From each operating point the bench reads the terminal voltages and the collector current of every npn13G2 in the cell.

.. list-table::
   :header-rows: 1

   * - figure
     - taken over
   * - vce_max_v
     - every device, state and cell
   * - vce_min_v
     - devices whose collector current is at least 1% of their cell's tail current in that state
   * - vbc_max_v
     - every device, state and cell

A cell's tail current in a state is the largest collector current of any of its npn13G2 in that state, which is the tail of a gate and a follower sink of csw_ls. Devices that are off in a steady state are judged in that state, because each state is an operating point of its own. The figures are rounded away from their limits, so rounding never passes a figure. For each cell the bench also prints its worst device for each figure, with the input state, so a failing row names its transistor.

signoff hands a command bench the netlist of its one named cell only, which for this bench is csw_buf_50. The bench compares that netlist with its own copy in build/extracted and stops when they differ. The extractions of the other cells are read from build/extracted as found, so a stale extraction of another cell would not be caught. The bench also stops when a netlist holds no npn13G2, when a value is missing from the ngspice output or cannot be read, and when a cell carries no current in some state.

Results
-------

The table comes from the bench's eight runs in the spec check of the CI run at commit 235341c on 8 cores, with csw_buf and csw_ls in all three options. Every row is met in all eight runs.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - VCC
     - vce_max_v
     - vce_min_v
     - vbc_max_v
   * - typ
     - 0 C
     - 3.135 V
     - 1.0828 (csw_ls_200 XQFN)
     - 0.5352 (csw_ls_200 XQSN)
     - 0.2608 (csw_ls_200 XQSN)
   * - typ
     - 0 C
     - 3.465 V
     - 1.0867 (csw_ls_200 XQFN)
     - 0.5368 (csw_buf_50 XQA)
     - 0.2630 (csw_buf_50 XQA)
   * - typ
     - 125 C
     - 3.135 V
     - 1.0825 (csw_ls_50 XQS)
     - 0.4191 (csw_buf_50 XQA)
     - 0.2426 (csw_buf_50 XQA)
   * - typ
     - 125 C
     - 3.465 V
     - 1.3560 (csw_buf_50 XQT)
     - 0.3913 (csw_buf_50 XQA)
     - 0.2752 (csw_buf_50 XQA)
   * - slow
     - 0 C
     - 3.135 V
     - 1.0888 (csw_ls_200 XQFN)
     - 0.5232 (csw_ls_200 XQSN)
     - 0.2781 (csw_ls_200 XQSN)
   * - slow
     - 0 C
     - 3.465 V
     - 1.0928 (csw_ls_200 XQFN)
     - 0.5436 (csw_buf_50 XQA)
     - 0.2613 (csw_buf_50 XQA)
   * - slow
     - 125 C
     - 3.135 V
     - 1.0746 (csw_ls_50 XQS)
     - 0.4288 (csw_buf_50 XQA)
     - 0.2403 (csw_buf_200 XQA)
   * - slow
     - 125 C
     - 3.465 V
     - 1.3354 (csw_buf_50 XQT)
     - 0.4012 (csw_buf_50 XQA)
     - 0.2728 (csw_buf_200 XQA)

The highest Vce is the gate tail at 125 C and 3.465 V, where three small Vbe leave most of the supply across it, as the architecture's hand figures expect (1.40 V at most). At 0 C the off follower of csw_ls_200 is highest, at Vbe plus the swing. The lowest Vce of a conducting device is the on switch of csw_buf_50, whose collector sits one swing under its base. The off switch of csw_buf carries a few nanoamps, under the 1% share, and is held only to the Vbc row. In every run each worst device is found with A high, because the cells are symmetric and the bench names the first state of a tie.

The fill diodes of csw_buf carry the tail current in every state, and no device of csw_buf or csw_ls is off under a fill stack, so the unbled-stack case of the design review does not arise in these cells.

Bias cell
---------

csw_bias makes VBN and has no inputs, so the bench judges it in its settled state, the DC operating point after start-up, under two loads on VBN: one tail and 64 tails of 200 uA. A load tail is an npn13G2 with Nx=4 over an rppd emitter resistor (w=0.5u, l=0.709u), with its collector on a source at VCC - 2.3 V. Each load is solved in its own ngspice run and is printed as the state of the worst devices. Only the cell's own devices are judged, and every one of them counts for the highest Vce and Vbc, including the start-up transistor XQSU, which carries under 0.5 uA in the running cell. The 1% share for the Vce floor is taken of the cell's own largest collector current, which is that of XQF or XQN at 190 uA to 226 uA.

A self-biased reference also has a DC solution with no current in it. The bench requires the reference XQR to carry at least 20 uA under each load and stops otherwise, so a dead cell is never judged. In the runs below XQR carried 45.7 uA to 50.8 uA.

Until its layout exists, csw_bias is taken from cells/csw_bias.cdl. Once build/gds/csw_bias.gds is built, the bench requires build/extracted/csw_bias.spice as for every other cell.

The table comes from ``signoff sim signoff/clearswing.toml headroom --corner typ`` and ``--corner slow``, each of which runs the four combinations of temperature and VCC. Adding ``--at temp=0,125 --at vdd=3.135,3.465`` gave the same figures. The runs used the schematic as committed in 3a8e135, before the start-up redesign. The spec check of the CI run at commit 832fa68 on 8 cores gives the present schematic the same extremes within 0.5 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - VCC
     - vce max
     - vce min
     - vbc max
   * - typ
     - 0 C
     - 3.135 V
     - 1.3221 (XQKILL, 64 tails)
     - 0.5302 (XQKT, 1 tail)
     - 0.2821 (XQF, 64 tails)
   * - typ
     - 0 C
     - 3.465 V
     - 1.3992 (XQKILL, 64 tails)
     - 0.5762 (XQIS, 64 tails)
     - 0.2226 (XQIS, 64 tails)
   * - typ
     - 125 C
     - 3.135 V
     - 1.1164 (XQB3, 1 tail)
     - 0.5779 (XQIS, 64 tails)
     - 0.0857 (XQIS, 64 tails)
   * - typ
     - 125 C
     - 3.465 V
     - 1.2732 (XQF, 1 tail)
     - 0.4759 (XQEB, 1 tail)
     - 0.1873 (XQEB, 1 tail)
   * - slow
     - 0 C
     - 3.135 V
     - 1.3400 (XQEB, 64 tails)
     - 0.5124 (XQKT, 1 tail)
     - 0.3105 (XQF, 64 tails)
   * - slow
     - 0 C
     - 3.465 V
     - 1.4063 (XQKILL, 64 tails)
     - 0.5812 (XQIS, 64 tails)
     - 0.2228 (XQIS, 64 tails)
   * - slow
     - 125 C
     - 3.135 V
     - 1.1309 (XQB3, 1 tail)
     - 0.5846 (XQIS, 64 tails)
     - 0.0866 (XQIS, 64 tails)
   * - slow
     - 125 C
     - 3.465 V
     - 1.2476 (XQF, 1 tail)
     - 0.5222 (XQEB, 1 tail)
     - 0.1475 (XQEB, 1 tail)

Every row is met. The closest are the kill transistor XQKILL at 1.4063 V, 94 mV under the Vce limit, and the follower XQF at 0.3105 V of Vbc with 64 tails. With csw_bias in the bench, it sets vce_max_v in every run except at 125 C and 3.465 V, where the gate tail of csw_buf_50 stays highest. At 0 C and 3.135 V it also sets vce_min_v and vbc_max_v. The other figures of these runs are those of the table above. On an eight-core machine each run of the bench took 2.7 s to 4.7 s, and each signoff sim command about 7 s.

Hand check
----------

tests/test_headroom.py runs the bench's own simulation of csw_buf_50 at typ, 27 C and 3.3 V and compares the tail's Vce with VCC - 3 Vbe - 0.1 V, where Vbe comes from a separate ngspice run of one diode-connected npn13G2 at the tail's collector current. On the extracted netlist of commit 235341c the bench gave 0.88912 V and the hand figure 0.88914 V, with Vbe 0.77029 V at 49.89 uA, against a tolerance of 15 mV.

Limits of the bench
-------------------

- A sequential cell has states that the inputs alone do not set. The bench solves one operating point per input state and does not yet hold a latch in its storing state.
- A cell with inputs that are neither in a legal pair nor VBN is refused, so such a cell needs the bench extended before it can join.
- A bias cell is judged at its settled operating point only. Its start-up is judged on the tail current by the startup bench through the rows vbn_settle and vbn_startup (the bias cell note, section Start-up).
