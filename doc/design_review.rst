Design review
=============

The table below lists every fault that the two design reviews of the architecture found in the plan, as the plan now answers it. Each row gives the case that failed, the change we made, the bench or run that has to show the fault gone, and how far that part of the library has got. The status column says how much of each part exists today.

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
     - Met on the schematic of csw_bias. In the CI run at commit 740964f the bias bench gives vbn_droop_mv of 0.71 mV to 3.18 mV from 1 to 64 tails of 200 uA at both corners and the range ends (the bias cell note has the table). The drawn and extracted cell is not built yet
   * - R2
     - high
     - A lone tail came out about 14% under nominal at the slow corner (170.9 uA for the 200 uA option). The reference follows rppd on purpose so that the swing holds, and the swing did hold at 243 mV.
     - Tail current is compared with nominal at typ only, within 5%. The swing, tail current times extracted R_L, is compared with 250 mV at both corners, within 10%.
     - bias.tail_error_pct at typ, bias.swing_error_pct at typ and slow.
     - Both rows are in the bias bench and met on the schematic in the CI run at commit 740964f. tail_error_pct is 1.09% at typ, and swing_error_pct is at most 4.97% over both corners and the range ends, with the extracted csw_buf loads. The tail current at slow runs 6.9% to 8.8% under nominal, as this row expects. The drawn csw_bias is not built yet
   * - R3
     - high
     - An idle level 3 pair under a branch that is switched off carries nanoamps and rests at Vbe - 2 dV. The hold pair of a transparent latch reached 0.13 V at 125 C and 3.465 V, so no legal swing could keep every device at 0.3 V or more.
     - The 0.3 V floor covers devices carrying at least 1% of their cell's tail current. Every device keeps its base-collector forward bias at or under 0.4 V.
     - Headroom bench on csw_dlat and csw_mux4 in every input state, giving headroom.vce_min_v and headroom.vbc_max_v.
     - The headroom bench (headroom note) judges every npn13G2 of csw_buf and csw_ls in every input state, with the floor taken over devices at 1% of their cell's tail current or more. All three rows are met in all eight runs. csw_dlat and csw_mux4 are not built yet, and the bench does not yet hold a latch in its storing state
   * - R4
     - high
     - At placement density 0.65, a cell with empty sites on both sides had a VBN track that reached nothing unless a strap happened to cross it. The kit's fill cells are 3.78 um tall and cannot fill our 30.24 um row.
     - The power grid draws a Metal3 VBN stripe at mid-height along every row, as it does the rails. The library gains csw_fill_1, 2, 4 and 8 with rails, VBN track and substrate ties.
     - LVS of the routed block with the VBN of every instance on one net, and the fill cells in the abutment check.
     - The VBN track crosses every csw_buf at mid-height and passes the abutment check. The grid stripe, the fill cells and the routed block are not built yet
   * - R5
     - high
     - Some 10,700 ngspice runs of 0.6 s each came to 54 minutes on 2 cores before DRC, place and route, benches and faults. The kit DRC at 132 s a cell would have added 62 minutes more.
     - CI logs the wall time of every stage and also runs pinned to 2 cores. The whole grid of an arc runs in one ngspice process and is sized from the 2-core timing. The kit deck runs only through signoff, 17 s on a two-npn cell.
     - A full CI run under taskset -c 0,1, with the stage time table under 60 minutes.
     - CI logs every stage, and the stage time note gives the 8-core and the 2-core run. Each arc's grid runs in one ngspice process, and the 5 by 5 grid was chosen from the 2-core cost of csw_buf (0.160 to 0.183 s a transient), which projects the full library to 16 to 32 minutes on 2 cores. csw_buf and csw_ls are characterised so far, and the whole CI run took 104 s on 8 cores and 152 s on 2 (stage time note)
   * - R6
     - medium
     - The three multiplexers of a bit all selected on A and B, so the result bit never saw the carry. 0001 + 0001 and 0000 + 0000 gave the same bit 1 result.
     - The result multiplexer selects on P at level 2 and on the carry in at level 1, both brought down by csw_ls.
     - Exhaustive Icarus run against the Python slice model, 0001 + 0001 = 0010 under the add codes among the vectors.
     - not built yet
   * - R7
     - medium
     - A single window asking for a 1 at or above VCC - 0.03 V failed csw_ls, whose X2 is high at 2.51 V at typ. Level 2 and level 1 inputs driven rail to rail lifted a level 1 pair's emitters above level 2 and saturated it. Vbe moves about 0.1 V from typ to slow, which leaves 40 to 70 mV of window on X1.
     - Levels are given for every pin of every cell by level, with the csw_ls windows spelled out. A window that ``levels`` cannot hold at both corners stays open with a 'tool:' reason, and our own level bench takes its place.
     - ``signoff run --only logic`` on csw_ls, csw_mux4 and csw_div2 at both corners.
     - The csw_buf pins have their level 3 windows. Each csw_ls option has its own X2 and X1 windows, derived from its simulated levels at both corners with 10 mV of margin (cells note). Logic passes on csw_buf and csw_ls at both corners in the CI run named in the stage time note, so no 'tool:' row is needed. csw_mux4 and csw_div2 are not built yet
   * - R8
     - medium
     - A schematic csw_div2_50 sat at its balanced point and took its phase from rounding error, so it needed 2 ns to reach full swing. The logic check would pass or fail on parasitic imbalance, and a Verilog model without an initial value stays X.
     - One stated power-up state, set through signoff's ``start``, used as the Verilog model's initial value and as the toggle bench's initial condition.
     - Logic on csw_div2 at both corners, and the Icarus divider chain clear of X after the first clock edge.
     - not built yet
   * - R9
     - medium
     - The demonstrator on its own used only mux4, carry, div2, ls and bias, which left 15 row cells (buf, dlat, and3, xor2 and term in all options) outside any routed block, and the routed check fails on that. A terminator on a driven 100 uA line halves its swing to 125 mV.
     - The routed block gains an exerciser section with every option of every row cell. csw_term is placed only on lines that carry no gate load.
     - ``signoff run --only routed`` listing every row cell as used.
     - not built yet
   * - R10
     - medium
     - A 1.00 um Metal1 rail at the rated 1 mA/um carries 1 mA, and a rail shared by two rows of csw_ls_200 at 75.6 um from a strap carried 1.16 mA. The power figures also left out that csw_ls and csw_div2 draw twice their option current.
     - Rails are 2.00 um wide, the strap pitch keeps every segment at or under 0.8 mA, and the datasheet gives each cell's supply current.
     - Rail current summed between straps from the routed layout, with a case just past 0.8 mA.
     - The csw_buf and csw_ls rails are drawn 2.00 um wide. The Liberty gives csw_ls the power of both its sinks (328 uW for csw_ls_50 at typ, against 164.5 uW for csw_buf_50). The straps, the rail-current sum and the datasheet are not built yet

   * - R11
     - high
     - Two bias cells on one VBN with references 1% apart are two stiff sources of about 10 ohm. The 1.3 mV difference in set point turned one follower off and saturated its reference npn13G2 in 15 of 16 simulated cases.
     - Each bias cell closes its loop on a local node that reaches the VBN pin through an rppd ballast of about 50 ohm.
     - Sharing bench of two cells 1% apart in both orders with a 10 mV VEE offset, giving each follower's current and each reference npn's Vce and Vbc at both corners.
     - Met on the schematic. ``make sharing`` in the CI run at commit 740964f ran the bench at both corners and the range ends with 128 tails. Every follower carried 224 uA to 513 uA, every XQR had Vce of 0.72 V to 0.88 V and Vbc of -0.10 V to -0.04 V, and a 64-tail step settled within 1% in 2.1 ns to 3.6 ns with no ringing left. The follower's own sink is 200 uA, above the 100 uA that a 10 mV VEE offset drives through two ballasts. The rule is in the cell note under Parallel use
   * - R12
     - high
     - A reference collector tied to the follower's base sits at 2 Vbe, 1.50 V to 1.62 V, above the 1.5 V row.
     - A diode-connected npn13G2 between the follower's base and the reference collector, with the reference current fed in at its top.
     - Headroom bench on csw_bias at every combination of the locked rows.
     - Met on the schematic. XQD sits between the follower's base and the collector of XQR, so XQR sees about one Vbe (0.72 V to 0.88 V in the sharing bench). The headroom bench takes csw_bias from its schematic under 1 and 64 tails, and no device of the cell exceeds 1.41 V of Vce or 0.32 V of Vbc at any combination (the headroom note has the table)
   * - R13
     - medium
     - A fill diode holds its voltage only while current flows. An off npn13G2 under two unbled fill diodes saw 1.84 V at wcs, 125 C and 3.465 V.
     - Every fill stack above a device that can be off carries a bleed of about 2 uA to VEE.
     - Headroom bench with the start-up device and every other off device in its off state.
     - The bench solves an operating point for each input state, so every device that is off in a steady state is judged off. In csw_buf the fill diodes carry the tail current in both states, and csw_ls has no fill stack, so no off device sits under a fill stack in the cells built so far. In csw_bias every device under a fill stack conducts in the settled state, so no stack needs a bleed. The one device that is off there, the start-up diode XQSU, hangs from the start-up node and not under a fill stack, and the headroom bench judges it off at every combination
   * - R14
     - medium
     - VBN is Vbe plus 0.1 V, so 1% of VBN is about 7% of a 200 uA tail. A VBN settling row and a droop row could both pass with 7% to 8% of the swing lost.
     - bias.settle_ns is judged on the tail current, and bias.swing_error_pct is the worst of one tail, 64 tails and two parallel cells.
     - Bias bench at every corner and combination of the locked rows.
     - Met on the schematic in the CI run at commit 740964f. The bias bench takes settle_ns on the supply current of a csw_buf_200 (at most 104.6 ns, slow 0 C 3.135 V) and swing_error_pct over 1 tail, 64 tails and two cells 1% apart for every option. The drawn csw_bias is not built yet
   * - R15
     - medium
     - One X1 window for every csw_ls option failed. The typical 1 of csw_ls_200 lies below the slow 0 of csw_ls_50, so no single window serves all options.
     - Windows for each option in the csw_ls [[cell]] entries, derived from both corners with at least 10 mV of margin. A window stated wrongly is a design fault and never a 'tool:' row.
     - ``signoff run --only logic`` on every csw_ls option at both corners.
     - Done. ``make windows`` derives the windows from the characterisation, tests/test_windows.py holds the configuration to them, and logic passes on every csw_ls option at both corners in the CI run named in the stage time note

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
