Design review
=============

The table below lists every fault that the first two design reviews of the architecture found in the plan, as the plan now answers it. Each row gives the case that failed, the change we made, the bench or run that has to show the fault gone, and how far that part of the library has got. The status column says how much of each part exists today. The faults of the third review have a table of their own under Third review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 20 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R1
     - high
     - At the slow corner, 64 tails of 200 uA took about 50 uA of base current from a plain diode-connected reference that itself ran at 50 uA. VBN sagged 68 mV, the tails fell to 91 uA and the swing to 128 mV.
     - A beta-helper emitter follower with its own rppd sink drives VBN, with a level-fill stack above its collector for headroom. One bias cell is rated for 64 tails of any option.
     - Bias bench with 1 and 64 tails of each option at both corners, with bias.vbn_droop_mv at most 10 mV.
     - Met on the schematic of csw_bias in the CI run at commit 832fa68 on 8 cores, at both corners and the range ends (the bias cell note, section Figures). The drawn and extracted cell is not built yet.
   * - R2
     - high
     - A lone tail came out about 14% under nominal at the slow corner (170.9 uA for the 200 uA option). The reference follows rppd on purpose so that the swing holds, and the swing did hold at 243 mV.
     - Tail current is compared with nominal at typ only, within 5%. The swing, tail current times extracted R_L, is compared with 250 mV at both corners, within 10%.
     - bias.tail_error_pct at typ, bias.swing_error_pct at typ and slow.
     - Both rows are in the bias bench and met on the schematic in the CI run at commit 832fa68 on 8 cores, with the extracted csw_buf loads (the bias cell note, section Figures). The tail current at slow runs under nominal, as this row expects. The drawn csw_bias is not built yet.
   * - R3
     - high
     - An idle level 3 pair under a branch that is switched off carries nanoamps and rests at Vbe - 2 dV. The hold pair of a transparent latch reached 0.13 V at 125 C and 3.465 V, so no legal swing could keep every device at 0.3 V or more.
     - The 0.3 V floor covers devices carrying at least 1% of their cell's tail current. Every device keeps its base-collector forward bias at or under 0.4 V.
     - Headroom bench on csw_dlat and csw_mux4 in every input state, giving headroom.vce_min_v and headroom.vbc_max_v.
     - The headroom bench (headroom note) judges every npn13G2 of csw_buf and csw_ls in every input state, with the floor taken over devices at 1% of their cell's tail current or more. All three rows are met in every run (the headroom note, section Results). csw_mux4 joined the bench in all 64 of its input states, idle pairs included, and the three rows are met at every point in the spec check at commit fcbda2d on 6 cores. csw_dlat is not built yet, and the bench does not yet hold a latch in its storing state.
   * - R4
     - high
     - At placement density 0.65, a cell with empty sites on both sides had a VBN track that reached nothing unless a strap happened to cross it. The kit's fill cells are 3.78 um tall and cannot fill our 30.24 um row.
     - The power grid draws a Metal3 VBN stripe at mid-height along every row, as it does the rails. The library gains csw_fill_1, 2, 4 and 8 with rails, VBN track and substrate ties.
     - LVS of the routed block with the VBN of every instance on one net, and the fill cells in the abutment check.
     - The VBN track crosses every csw_buf at mid-height and passes the abutment check. The grid stripe, the fill cells and the routed block are not built yet (R20).
   * - R5
     - high
     - Some 10,700 ngspice runs of 0.6 s each came to 54 minutes on 2 cores before DRC, place and route, benches and faults. The kit DRC at 132 s a cell would have added 62 minutes more.
     - CI logs the wall time of every stage and also runs pinned to 2 cores. The whole grid of an arc runs in one ngspice process and is sized from the 2-core timing. The kit deck runs only through signoff, 17 s on a two-npn cell.
     - A full CI run under taskset -c 0,1, with the stage time table under 60 minutes.
     - CI logs every stage, and the stage time note gives the wall times of a whole run on 8 cores and of one pinned to 2 cores. Each arc's grid runs in one ngspice process, and the 5 by 5 grid was chosen from the 2-core cost of csw_buf (the characterisation note, section Cost and the full library). csw_buf and csw_ls are characterised so far. The CPU-seconds of every stage and check and the projection of the whole run for the full library on 2 cores are row R21.
   * - R6
     - medium
     - The three multiplexers of a bit all selected on A and B, so the result bit never saw the carry. 0001 + 0001 and 0000 + 0000 gave the same bit 1 result.
     - The result multiplexer selects on P at level 2 and on the carry in at level 1, both brought down by csw_ls.
     - Exhaustive Icarus run against the Python slice model, 0001 + 0001 = 0010 under the add codes among the vectors.
     - Not built yet.
   * - R7
     - medium
     - A single window asking for a 1 at or above VCC - 0.03 V failed csw_ls, whose X2 is high at 2.51 V at typ. Level 2 and level 1 inputs driven rail to rail lifted a level 1 pair's emitters above level 2 and saturated it. Vbe moves about 0.1 V from typ to slow, which leaves 40 to 70 mV of window on X1.
     - Levels are given for every pin of every cell by level, with the csw_ls windows spelled out. A window that ``levels`` cannot hold at both corners stays open with a 'tool:' reason, and our own level bench takes its place.
     - ``signoff run --only logic`` on csw_ls, csw_mux4 and csw_div2 at both corners.
     - The csw_buf pins have their level 3 windows. Each csw_ls option has its own X2 and X1 windows, derived from its simulated levels at both corners with 10 mV of margin, and logic passes on csw_buf and csw_ls at both corners with them (the cells note, section Output windows). No 'tool:' row is needed. csw_mux4 drives S0 and S1 at the typical X2 and X1 levels of csw_ls of its option, and logic passes on it at both corners. csw_div2 is not built yet.
   * - R8
     - medium
     - A schematic csw_div2_50 sat at its balanced point and took its phase from rounding error, so it needed 2 ns to reach full swing. The logic check would pass or fail on parasitic imbalance, and a Verilog model without an initial value stays X.
     - One stated power-up state, set through signoff's ``start``, used as the Verilog model's initial value and as the toggle bench's initial condition.
     - Logic on csw_div2 at both corners, and the Icarus divider chain clear of X after the first clock edge.
     - Not built yet.
   * - R9
     - medium
     - The demonstrator on its own used only mux4, carry, div2, ls and bias, which left 15 row cells (buf, dlat, and3, xor2 and term in all options) outside any routed block, and the routed check fails on that. A terminator on a driven 100 uA line halves its swing to 125 mV.
     - The routed block gains an exerciser section with every option of every row cell. csw_term is placed only on lines that carry no gate load.
     - ``signoff run --only routed`` listing every row cell as used.
     - Not built yet.
   * - R10
     - medium
     - A 1.00 um Metal1 rail at the rated 1 mA/um carries 1 mA, and a rail shared by two rows of csw_ls_200 at 75.6 um from a strap carried 1.16 mA. The power figures also left out that csw_ls and csw_div2 draw twice their option current.
     - Rails are 2.00 um wide, the strap pitch keeps every segment at or under 0.8 mA, and the datasheet gives each cell's supply current.
     - Rail current summed between straps from the routed layout, with a case just past 0.8 mA.
     - The csw_buf and csw_ls rails are drawn 2.00 um wide. The Liberty gives csw_ls the power of both its sinks (the characterisation note, section Agreement with signoff). The straps, the rail-current sum and the datasheet are not built yet.

   * - R11
     - high
     - Two bias cells on one VBN with references 1% apart are two stiff sources of about 10 ohm. The 1.3 mV difference in set point turned one follower off and saturated its reference npn13G2 in 15 of 16 simulated cases.
     - Each bias cell closes its loop on a local node that reaches the VBN pin through an rppd ballast of about 50 ohm.
     - Sharing bench of two cells 1% apart in both orders with a 10 mV VEE offset, giving each follower's current and each reference npn's Vce and Vbc at both corners.
     - Met on the schematic. ``make sharing`` in the CI run at commit 848596e on 8 cores ran the bench at both corners and the range ends with 128 tails. Every follower conducted and no XQR came near saturation (the bias cell note, section Figures). The rule, and the sink current that keeps the lower follower on, are in the cells note, section Parallel use. signoff does not judge these figures yet (R24).
   * - R12
     - high
     - A reference collector tied to the follower's base sits at 2 Vbe, 1.50 V to 1.62 V, above the 1.5 V row.
     - A diode-connected npn13G2 between the follower's base and the reference collector, with the reference current fed in at its top.
     - Headroom bench on csw_bias at every combination of the locked rows.
     - Met on the schematic. XQD sits between the follower's base and the collector of XQR, so XQR sees about one Vbe (the bias cell note, section Figures). The headroom bench takes csw_bias from its schematic under 1 and 64 tails, and every device of the cell meets the three rows at every combination (the headroom note, section Bias cell).
   * - R13
     - medium
     - A fill diode holds its voltage only while current flows. An off npn13G2 under two unbled fill diodes saw 1.84 V at wcs, 125 C and 3.465 V.
     - Every fill stack above a device that can be off carries a bleed of about 2 uA to VEE.
     - Headroom bench with the start-up device and every other off device in its off state.
     - The bench solves an operating point for each input state, so every device that is off in a steady state is judged off. In csw_buf the fill diodes carry the tail current in both states, and csw_ls has no fill stack, so no off device sits under a fill stack in the cells built so far. In csw_bias every device under a fill stack conducts in the settled state, so no stack needs a bleed. The one device that is nearly off there, the start-up transistor XQSU of the redesigned branch (R16), carries under 0.5 uA from the band-gap feed tap into LOC and sits under no fill stack, and the headroom bench judges it in that state at every combination.
   * - R14
     - medium
     - VBN is Vbe plus 0.1 V, so 1% of VBN is about 7% of a 200 uA tail. A VBN settling row and a droop row could both pass with 7% to 8% of the swing lost.
     - The settling figure, now startup.settle_ns, is judged on the tail current, and bias.swing_error_pct is the worst of one tail, 64 tails and two parallel cells.
     - Bias bench for the swing and startup bench for the settling, at every corner and combination of the locked rows.
     - Met on the schematic. The swing is taken as tail current times extracted R_L over 1 tail, 64 tails and two cells 1% apart for every option, at most 5.63% in the spec check of the CI run at commit 832fa68 on 8 cores. The settling figure is now startup.settle_ns, taken on the collector current of a probe tail and not on a buffer's supply current, at most 100.1 ns in the same run (the bias cell note, section Figures). The drawn csw_bias is not built yet.
   * - R15
     - medium
     - One X1 window for every csw_ls option failed. The typical 1 of csw_ls_200 lies below the slow 0 of csw_ls_50, so no single window serves all options.
     - Windows for each option in the csw_ls [[cell]] entries, derived from both corners with at least 10 mV of margin. A window stated wrongly is a design fault and never a 'tool:' row.
     - ``signoff run --only logic`` on every csw_ls option at both corners.
     - Done. ``make windows`` derives the windows from the characterisation, tests/test_windows.py holds the configuration to them, and logic passes on every csw_ls option at both corners (the cells note, section Output windows).

Second review of the plan
-------------------------

The second review of the plan raised three more cases. We ran each one on schematic netlists with the kit's VBIC and rppd models, one ngspice thread a run. The benches live in ``study/issue10``, and ``python3 study/issue10/run.py`` runs all of them with ``PDK_ROOT`` set and prints every figure.

The bias cell in these benches follows the Bias section of the architecture. The reference rppd runs from VCC to the follower base and is sized for a 50 uA tail at typ. The reference npn13G2 has the 2 kOhm Re of a 50 uA tail. The follower drives VBN, has a 50 uA rppd sink, and sits under two level-fill diodes. Loads and emitter resistors are rppd at w = 0.5 um, and gate inputs are driven 250 mV apart at level 3.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 8 22

   * - case
     - what we ran
     - figures
     - verdict
     - what the plan should do
   * - 1. The reference current is set by VCC - 2 Vbe, so the swing follows VCC and temperature. Low VCC and low Vbe cancel at the slow corner, and the swing row runs only at typ and slow.
     - ``study/issue10/swing.cir``, one csw_buf_50 with 5 kOhm loads fed by the bias cell. Typ and slow, then 0 C and 125 C with VCC at 3.135 V and 3.465 V on typ and on wcs models.
     - Swing 250.0 mV at typ and 254.6 mV (+1.9%) at slow. At 3.465 V and 125 C it is 304.2 mV (+21.7%) on typ models and 301.1 mV (+20.4%) on wcs. At 3.135 V and 0 C it is 218.8 mV (-12.5%) on typ and 216.8 mV (-13.3%) on wcs. The reference drop I(R_ref + Re) is 1.760 V at typ, 1.799 V at slow and 2.137 V at 3.465 V and 125 C.
     - holds
     - Not built yet. The csw_bias description will carry the rule that the reference current comes from a voltage that follows neither VCC nor temperature, dropped across an rppd ratioed to R_L. The swing row is then run at 0 C and 125 C with VCC at both ends, as the headroom rows are.
   * - 2. Every gate already loads its own output with R_L and no cell has open collectors, so no line meets the rule for csw_term. A terminator on a gate output halves the swing.
     - ``study/issue10/term.cir`` at typ. csw_buf_200 with an ideal 200 uA tail, once alone, once with csw_term_200 on X and X_N, and once with open collectors and csw_term_200 as the only load.
     - The low sits 249.7 mV under VCC alone, 124.8 mV under VCC with the terminator, and 249.7 mV under VCC with open collectors and the terminator. The high stays within 0.03 mV of VCC in all three.
     - holds
     - Not built yet. The cell list gains an open-collector csw_buf in each current option, and its description will say that its only load is csw_term of the same option. Spare outputs of ordinary gates stay without a terminator.
   * - 3. The straps join all VBN tracks into one net, but one bias cell is rated for 64 tails and the block holds more.
     - The tail count below, from the Demonstrator and Cells sections. ``study/issue10/droop.cir`` at typ and slow, one bias cell with 1, 64, 72 and 128 tails of 200 uA (Nx = 4, 500 ohm Re, collectors held at VCC - 3 x 0.729 V). ``study/issue10/parallel.cir`` at typ and slow, two bias cells on one VBN with reference resistors 1% apart and 72 tails.
     - At least 70 tails, 86 with shifters for A and B. One cell droops 2.57, 2.82 and 4.30 mV at slow for 64, 72 and 128 tails (0.61, 0.67 and 1.10 mV at typ), and a tail falls from 188.0 to 184.5 uA at 64 tails. Two cells at slow settle at VBN 0.7705 V, against 0.7693 V for one cell at 72 tails, with follower currents of 75.6 and 53.1 uA and both references at 0.68 to 0.69 V of base-collector reverse bias.
     - holds
     - Not built yet. The csw_bias description will carry the rule that a VBN net holds at most 64 tails per bias cell on it, and the routed check counts tails and bias cells on each VBN net. Parallel cells are benched with mismatch at both corners before the rule is used.

We counted tails as every npn13G2 whose base is on VBN. Each logic gate has one. csw_ls has two through its follower sinks, and csw_div2 has two through its latches.

- Each of the four bits has three csw_mux4 and one csw_carry, which makes 16.
- Each bit needs three csw_ls. One brings P down to level 2 for the result multiplexer and the carry gate, one brings K to level 1 for the carry gate, and one brings the carry in to level 1 for the result multiplexer. Twelve of them make 24.
- The exerciser holds every option of every row cell. Six single-tail cells in three options make 18, and csw_ls and csw_div2 in three options make 12.
- If A and B enter the block at level 3, eight more csw_ls add 16. Every divider stage adds 2, and every stage after the first needs a csw_ls for its level 2 clock, which adds 2 more.

If the demonstrator uses one option throughout and the exerciser leaves that option out, the count is still 64 before the first divider stage. The droop figures show that the 64-tail limit is a rating rather than a physical limit of the beta-helper cell.

The swing bench also shows a fault of its own. The reference npn13G2 sits at 2 Vbe, with Vce 1.54 V at typ and up to 1.61 V at 0 C, which is over the 1.5 V of headroom.vce_max_v. Whatever replaces the reference for case 1 needs a level-fill diode above that collector or some other way to keep it within the limit.

Third review of the plan
------------------------

After the third landing we ran the csw_bias schematic on benches of our own outside the project (slow supply ramps, sweeps up and down, the swing at four temperatures). We also placed and routed the landed csw_buf and csw_ls abstracts in a probe block of 39 instances with OpenROAD, and traced the fixture behind the three 'tool:' leakage rows through signoff's own deck. The plan was changed, and the changed parts went to one reviewer with the requirements and the whole plan, who added R21 to R24.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 20 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R16
     - high
     - On a 1 ms VCC ramp at 0 C the csw_bias schematic stayed starved, with a few uA of tail current, until VCC reached 3.100 V at typ and 3.125 V at slow, below the bottom of the range. Every 100 ns ramp had passed, because a fast edge couples enough charge into the loop to start it. From about 2.2 V to 3.1 V the cell has a starved and a running state, and in the starved one the band-gap feed XQN holds about 3 V of Vce.
     - The start-up branch acts on the band-gap core and the loop together. A new locked row, vbn_startup, asks that on a 1 ms ramp the tail current stays within 15% of nominal from a VCC of at most 2.9 V, at both corners, at 0 C and 125 C.
     - Startup bench at every point of the row.
     - Met on the schematic. XQSU now draws its current through the band-gap core into LOC, so the branch lifts the core and the loop together (the bias cell note, section Start-up). In the spec check of the CI run at commit 832fa68 on 8 cores, startup_v is at most 2.800 V (slow, 0 C, 64 tails) against 2.9 V, and the first start-up reached 3.100 V to 3.124 V at 0 C in the comparison of the same note. The extracted item waits for the drawn cell.
   * - R17
     - high
     - Every fixture hung its plain VBN reference from the cell's own VCC node. signoff's leakage item adds up the sources on the cell's ports and inputs, so it charged the reference to the cell, csw_buf_50 read about twice its own power, and three 'tool:' rows put the fault on the command. With csw_bias as the fixture, which draws more than any logic cell, every cell's leakage item would fail.
     - Every fixture draws from a supply of its own, and so does the VCC pin of csw_bias once it feeds the fixtures.
     - Arcs leakage items of every cell.
     - Closed here. Every fixture now feeds VBN from a supply of its own (``VFIX FIXVCC 0 {vdd}``), and the three 'tool:' leakage rows are removed. Every arcs leakage item of csw_buf and csw_ls passed with the plain reference in the CI run at commit aa59641 on 8 cores, and again with the extracted csw_bias as the fixture in the ``make test`` run at commit 0dab382 on 8 cores.
   * - R18
     - medium
     - The Metal2 jumper that ties the csw_buf loads to VCC reached y = 29.64 um, under the Metal2 pad of a strap's via stack, which comes down to 29.375 um, at one to three places in every placement of the probe. The router does not check fixed shapes against each other, so only the block's DRC would have shown it. A band of 1.08 um would still leave 0.215 um to a pad wider than 0.39 um, where M2.e asks for 0.24 um.
     - Rail bands at the top and bottom edges, as wide as the rail's half-width plus M2.e's wide-metal space and computed in the rule table, hold no cell Metal2 or Metal3. Every pin covers its via pad.
     - Rail-band layout test on every cell, and DRC of the routed block.
     - Closed here. The rail band is the rail's half-width plus M2.e's wide-metal space, 1.24 um, computed from the kit's rule table, and no cell draws Metal2 or Metal3 inside it. csw_buf's Metal2 jumper to VCC, which reached y = 29.64 um, now comes back down to Metal1 at the band edge (y = 29.0 um), and the generators refuse any Metal2 or Metal3 in a band. Every pin shape covers the whole Metal2 pad of the via under it. A layout test with a shape just inside and one just outside the band fails on any Metal2 or Metal3 inside a band. The views are regenerated, and the rebuilt check passes in the CI run at commit aa59641 on 8 cores. DRC of a routed block comes with the block itself (R19, R20).
   * - R19
     - medium
     - The tech LEF places the Metal2 tracks at x = 0.48 k, so all 168 pins of the probe lay half a pitch off track, 0.04 um from the tracks on either side. The track file of the kit's platform swaps the Metal2 and Metal3 pitches, and with it 143 to 145 pins were off track.
     - Our platform has its own track file, with Metal2 at x = 0.24 + 0.48 k and Metal3 at y = 0.42 k, which puts VBN (36 times 0.42 um) on a track. On it the probe had no pin off track and no routing violation.
     - Routed block with its pin access and DRC reports.
     - Open until the routed block is built on our own platform and track file.
   * - R20
     - medium
     - When VBN was routed as a signal net, the detailed router left 21 of its 39 pins unconnected (DRT-0206), because the full-width Metal3 pins of abutting cells touch each other. Placed with one empty site between cells, the same net routed.
     - VBN is a special net, drawn by pdngen as a stripe along each row and tied by Metal4 straps, with the first and last strap just inside the core.
     - LVS of the routed block with every VBN on one net.
     - Open until the routed block is built on our own platform and track file.
   * - R21
     - high
     - The bias bench ran power-up transients in logic, in spec at ten points, and again in every fault that reruns logic. With the three planned faults this bench alone came to about 10,800 CPU-seconds, 90 minutes on 2 cores.
     - The bias bench solves operating points only and stands in for the logic of csw_bias. The ramps move to a bench of their own, startup, which runs only at the points of its rows, and each fault names the cheapest item that catches it.
     - CPU-seconds of every stage and check, and a projection for the full library on 2 cores of at most 45 minutes, in the stage time note.
     - Open again. The bias bench solves operating points only, the startup bench runs its ramps only at the points of its rows, the sharing bench solves its points with op, and the follower-sink fault names its cheapest item. The stage time note gives the CPU-seconds of every CI stage at commit 848596e and of every signoff check alone at commit 832fa68, on 8 cores and pinned to 2, and projects the full library to 4,160 CPU-s, 40.5 minutes on two cores. The routed block and the demonstrator's exhaustive run are estimates there until they are built. Drawing csw_bias, measured at commit 1253496, raised the projection to about 50 minutes (the stage time note, section With the drawn csw_bias). With the extracted csw_bias as every cell's fixture a characterisation transient cost about seven times as much (the stage time note, section csw_bias as the fixture and csw_mux4). The characteriser now feeds VBN from a linear model of the extracted cell, within 0.03% of it over the whole grid (the characterisation note, section Linear model of the bias cell), and the stage time note, section The linear bias model, gives the CI run with csw_mux4 on two cores. The projection for the full library is still over 45 minutes, so the budget stays open.
   * - R22
     - high
     - A cell with VBN shorted to VEE carries no tail current at any time, so its current already equals its own end value at t = 0, and a settling or start-up figure measured against the end value passes it. A kick that lifts the tail at 2.0 V and then collapses would read 2.0 V, its first crossing.
     - The settling and start-up figures are measured against the nominal tail current, at the point after which the current stays in its band. A run in which it never stays there reads its full length, or the top of its ramp.
     - Tests of the startup bench on a zero trace, a kick followed by a collapse, a case just past each limit and a missing sample.
     - Met. The startup bench reads both figures against nominal and as the point from which the current stays in band, and tests/test_startup.py covers a zero-current trace, a kick that lifts the current and then collapses, a case just past each limit at both band edges, unequal loads in both orders, and a short, non-finite, non-increasing, missing or garbled trace. startup_v is compared with a DC sweep of VCC and settle_ns with ngspice's own measure statements.
   * - R23
     - high
     - Every run started from 0 V and rose, so none could find a second stable state. A supply dip, a second cell that starts with the shared VBN already up, or an operating point solved from a starved guess would each meet one.
     - vbn_startup is the worst case over 1 tail, 64 tails, two cells on one VBN net with their references 1% apart, and a supply dip from the bottom of the range to 2.0 V and back. An operating point solved from the starved state, at 2.9 V and at the bottom of the range, has to come back to the running state.
     - Startup bench, and the operating-point case in the tests of the bias bench.
     - Met on the schematic. The startup bench takes the worst of 1 tail, 64 tails, two cells in both XRREF orders with 10 mV of VEE offset, and a dip to 2.0 V and back, at every point of the row (the bias cell note, section Figures). Operating points solved from the starved state at 2.9 V and 3.135 V return to the running state at both corners, 0 C and 125 C, with 1 and 64 tails, and hold over a 20 us transient (tests/test_startup.py).
   * - R24
     - medium
     - Only ``make sharing``, outside signoff, judges the follower currents and the reference Vbc of the sharing bench. The failure that the ballast prevents, one follower off and its reference npn13G2 at +0.48 V to +0.71 V of Vbc, moves the swing too little for any locked row to see.
     - The sharing judgements become rows of the configuration (reference Vbc at most 0.4 V, a least follower current), so that signoff judges them at every corner.
     - Sharing rows in ``signoff run``.
     - Met on the extracted csw_bias. The sharing rows sharing_vbc_max, sharing_vce_min and sharing_follower_min are judged by signoff at both corners and the range ends, and all pass in the spec check of ``make test`` at commit 545490c on 8 cores (the bias cell note, section Extracted cell).

Found on the drawn cells
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 26 20 12

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R25
     - high
     - The drawn csw_bias oscillated at about 1.12 GHz. With 1 fF to 300 fF on VBN, a load step of a few uA grew into a limit cycle of up to 99 mV peak to peak at 15 of 16 points of corner, temperature and VCC. The schematic settled, and so did every load of 1 pF or more, so the 64-tail step of the bias bench passed. The same ringing had run through every characterisation and check that used csw_bias as the fixture.
     - A compensation capacitor XCC (cap_cmim, about 0.30 pF) from the error loop's output G to VCC, drawn over the resistor strip of the cell. 0.1 pF was the least value that settled every case.
     - The vbn_ringing row, with its bench on a 2 uA step and 1 fF or 300 fF on VBN at both corners, 0 C and 125 C and both ends of VCC, and the fault compensation_removed.
     - Met on the extracted cell in the ``make test`` run at commit 219b089 on 8 cores, at most 0.00011 mV against 0.1 mV (the bias cell note, section Loop stability).
   * - R35
     - low
     - The headroom note stated its limits for power-up too, where XQN exceeds vce_max, and two delay statements held only for straight input ramps.
     - The notes state both conditions.
     - Documents only, no bench.
     - Closed.
