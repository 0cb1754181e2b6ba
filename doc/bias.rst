Bias cell
=========

csw_bias makes VBN, the base voltage of every tail in a block. A tail is an npn13G2 whose emitter resistor Re drops 0.1 V, and a gate's swing is its tail current times its load R_L. Both resistors are rppd, so what the bias cell must hold constant is the current through a reference rppd, set by a voltage that follows neither VCC nor temperature. The cell is the hand-written schematic cells/csw_bias.cdl. Its layout comes later, so every figure here is from the schematic.

How the swing is set
--------------------

A band gap hangs from VCC and holds its bottom node N at V_BG under VCC. The divider XRT1 and XRT2 between VCC and N gives the target node T at k V_BG under VCC, with k = R_T1 / (R_T1 + R_T2). The error loop forces the sense node S, at the bottom of the reference resistor XRREF, to the same voltage as T. The current in XRREF is therefore k V_BG / R_REF.

That current is the collector current of the source XQS. Its emitter feeds the top of the reference stack F, from where it runs through the diode XQD into the reference npn13G2 XQR and its 2 kOhm Re. The follower XQF drives the local node LOC from F, and LOC is the base of XQR, so XQR sinks whatever XQS delivers and LOC settles at the VBN of that current. Every tail sits at the density of XQR (Nx = 1, 2 and 4 with Re halved and quartered for 100 and 200 uA), so a tail of option n carries n/50 times the reference current and the swing is

    swing = k V_BG R_L,50 / R_REF

which is V_BG times a ratio of rppd resistors. The rppd corner and temperature drop out, and V_BG depends little on VCC.

The band gap is a Widlar cell upside down. XQB1 runs from XRB1, XQB2 has four times its area and runs at a lower current set by XRB3, and the shunt XQB3 holds VCC - N at

    V_BG = Vbe(XQB3) + (R_B2 / R_B3) Vt ln(4 I1 / I2)

Its feed from N is the sink XQN on LOC, so the core current follows the reference current and not VCC. Because XQB3 takes what the other branches leave, VCC moves V_BG only through the Vbe of XQB3.

The error loop's input offset rises with temperature. The error pair's output current has to cover the pull-up XRG, whose voltage grows as the Vbe stack under G shrinks, so the pair is further from balance at 0 C than at 125 C. We set R_B2 a little under the flat point of the band gap, so that V_BG rises slightly with temperature and the swing stays flat. V_BG is 1.11 V at typ, within 2% of the hand figure above (tests/test_bias_hand.py, which also holds the reference current to the drop across XRREF over its resistance within 3%).

Levels
------

Every npn13G2 must keep Vce between 0.3 V and 1.5 V while it carries current, and Vbc under 0.4 V, at 0 C and 125 C with VCC at 3.135 V and 3.465 V. The loop spans both ends of the stack, VCC-referred at S and T and VEE-referred at F and G, so each level below was set for the whole Vbe spread of the two corners over that temperature range.

- The target drop k V_BG is about 0.6 V. A larger drop saturates XQS at 0 C and 3.135 V, and a smaller one puts more than 1.5 V across it at 125 C and 3.465 V.
- XRS adds 0.2 V under the emitter of XQS, which lifts the loop output G and keeps the error pair out of saturation at 125 C and 3.465 V.
- The input followers XQIS and XQIT and the resistors XRCS and XRCT lower S and T by one Vbe and 0.31 V before the pair, which keeps the pair and the follower sinks inside the window at 0 C and 3.135 V.
- XQD sits between F and the reference collector, so XQR sees one Vbe instead of two (the fix of R12 in the design review note).
- Fill diodes sit above the follower (XQF1, XQF2), the error pair's idle side (XQA1, XQA2), its output (XQBD), the follower sinks (XQKSD, XQKTD) and the input followers (XQIF). Every device under a fill stack conducts in the settled state, so no stack needs a bleed.

Start-up
--------

Every npn13G2 sink in the cell, the band-gap feed included, hangs from LOC, so a state with LOC low and the core starved has to be ruled out. The start-up branch acts on the core and the loop together. XRSU, fed from VCC through the fill diode XQSF, holds node K at two diode drops (XQK1, XQK2). The band-gap feed resistor is split into XRN1 and XRN2, and the start-up transistor XQSU has its base on K, its collector on the tap NM between them and its emitter on LOC. While the cell is starved, XQSU draws its current from VCC through the core and XRN1 and delivers it into LOC. The core then holds VCC - N near 1 V, the target T sits about 0.5 V under the sense node S, the error pair leaves its output G high and XQS drives the reference stack up, while the same current lifts LOC and turns XQN and XQR on. Once the loop runs, XQKILL on LOC pulls K down and XQSU carries under 0.5 uA. The headroom bench judges XQSU and every other device in this settled state, and no fill stack sits above XQSU.

The first start-up fed LOC alone. With the core starved, T sits within a few tens of mV of VCC, the loop asks for no reference current and the follower XQF backs LOC off by whatever the branch adds, so its current ended in XRFS. A fast supply edge kicked the loop out of that state, but on a 1 ms ramp at 0 C the cell stayed starved until VCC reached about 3.10 V at typ and 3.12 V at slow, under the bottom of the range (the design review note, section Third review of the plan, R16).

The table compares the two branches on the ramps of the startup bench. The figure is the VCC from which the tail current stays within 15% of nominal, for one tail, 64 tails, two cells with their XRREF 1% apart in both orders and 10 mV of VEE offset carrying 128 tails, and a dip from the bottom of the range to 2.0 V and back. The first schematic snaps on so late that the npn13G2 self-heating meets a NaN and stops the run, so ``python study/startup/compare.py`` runs both schematics with self-heating off (``selft=0``). The figures are from its run at commit @STUDY@. With self-heating on, the startup bench gives the present cell within 6 mV of these figures (section Figures).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - load
     - first start-up (V)
     - present start-up (V)
@TABLE@

After the dip, both cells come back at the VCC at which they start on the plain ramp. Operating points solved from the starved state, with the core nodes at VCC and the loop nodes at VEE, return to the running state at 2.9 V and at the bottom of the range at both corners, 0 C and 125 C, with 1 and 64 tails, and stay there over a 20 us transient (tests/test_startup.py).

Parallel use
------------

Each cell closes its loop on LOC and reaches the VBN pin through the ballast XRBAL, about 50 ohm, so two cells on one net are not two stiff sources in parallel. A VEE offset between two cells drives a current from one LOC into the other through both ballasts, and the follower's own sink XRFS is sized to stay above it, so the lower cell's follower keeps conducting. The rule for several cells on one net is in the cells note, section Parallel use.

Figures
-------

The bias bench is the signoff [[bench]] bias, ``python -m clearswing.benches.bias``. While the cell has no layout (``layout = ""`` in its [[cell]] entry), ``signoff run`` holds the schematic to the bias rows through it, and ``signoff sim signoff/clearswing.toml bias --schematic`` runs it alone. Each option's csw_buf is taken from its extraction, held with A high, and fed from its own VCC source, so its supply current is its tail current and V(X) - V(X_N) is its swing. The loads are the buffer alone (1 tail), the buffer with 63 more tails of 200 uA, and two bias cells with their XRREF 1% apart in both orders carrying the buffer and 127 more tails. Every operating point is the settled end of a 100 ns supply ramp, because the DC solution of this cell needed gmin stepping and stalled in some loads.

The table gives the bench's figures at each corner and combination, from the CI run at commit 740964f on 8 cores, on the schematic. Tail error is judged at typ only.

.. list-table::
   :header-rows: 1

   * - corner, temperature, VCC
     - tail error (%)
     - swing error (%)
     - VBN droop (mV)
     - settling (ns)
     - supply (uA)
   * - typ, 27 C, 3.3 V
     - 1.09
     - 1.07
     - 0.90
     - 100.0
     - 665
   * - typ, 0 C, 3.135 V
     - 0.85
     - 1.55
     - 0.72
     - 102.1
     - 644
   * - typ, 0 C, 3.465 V
     - 1.59
     - 1.23
     - 0.71
     - 100.0
     - 684
   * - typ, 125 C, 3.135 V
     - 2.31
     - 2.84
     - 1.65
     - 100.0
     - 646
   * - typ, 125 C, 3.465 V
     - 3.41
     - 3.95
     - 1.62
     - 100.0
     - 683
   * - slow, 125 C, 3.135 V
     - 7.90
     - 3.81
     - 3.17
     - 100.0
     - 593
   * - slow, 0 C, 3.135 V
     - 8.78
     - 1.32
     - 1.31
     - 104.6
     - 591
   * - slow, 0 C, 3.465 V
     - 7.09
     - 1.92
     - 1.30
     - 100.0
     - 627
   * - slow, 125 C, 3.465 V
     - 6.88
     - 4.96
     - 3.13
     - 100.0
     - 627

- The limits are 5% of tail error at typ, 10% of swing error and 10 mV of droop, from the specification's bias rows. The bench still prints its settling figure, but no row judges it. The row vbn_settle now takes startup.settle_ns from the startup bench, which is not built yet.
- The worst swing is 262.4 mV, csw_buf_200 alone at slow, 125 C and 3.465 V. The single tail reads higher than the loaded ones because the ballast drops the base current of the extra tails.
- The tail current at slow runs 7% to 9% under nominal, because the reference follows rppd so that the swing holds.
- Settling is taken on the supply current of a csw_buf_200, which carries the charging current of its own capacitance until the 100 ns ramp ends. It therefore reads the end of the ramp wherever the loop settles faster, and it cannot tell loop settling from the end of the ramp.
- Supply is the current that the bias cell draws from VCC with the buffer alone.

tests/test_bias_hand.py compares each kind of bench figure except settling once with a hand figure at typ:

- the tail current of each option with the drop across XRREF over its resistance, times the option's multiple, within 3%;
- the swing of csw_buf_50 with its tail current through the extracted load resistor, within 3%;
- the droop with the base current of 63 tails through XRBAL, within a factor of 2 (the follower's own output resistance is left out of the hand figure);
- the Vce of XQR from the headroom bench with Vbe(XQF) + Vbe(XQR) - Vbe(XQD) from separate diodes at the same currents, within 15 mV;
- the difference of the two follower currents in the sharing bench with the LOC difference over two ballasts plus the difference of the two sinks, within 10%.

The settling figure is not compared. The earlier comparison, a second run at half the time step, read the end of the ramp in both runs and could not catch a factor of 2, so that test is removed.

The sharing bench, ``make sharing`` (``python -m clearswing.benches.sharing``), puts two cells with XRREF 1% apart on one VBN net with 128 tails and a VEE offset of 10 mV between them, in both orders and both signs of the offset, at both corners and the range ends. The CI run at commit 740964f on 8 cores gave:

.. list-table::
   :header-rows: 1

   * - figure
     - range over every case
   * - follower collector current (XQF)
     - 224 uA to 513 uA
   * - reference npn13G2 Vce (XQR)
     - 0.72 V to 0.88 V
   * - reference npn13G2 Vbc (XQR)
     - -0.10 V to -0.04 V
   * - VBN shift between the two signs of the offset
     - about 8 mV
   * - settling of a probe tail after a 64-tail step, within 1%
     - 2.1 ns to 3.6 ns
   * - VBN peak to peak over the last quarter of the step window
     - 0 uV

``make sharing`` runs outside signoff, so no row judges these figures yet. They become rows of the configuration with the csw_bias layout (the design review note, section Third review of the plan, R24).

Candidates
----------

We compared two circuits that share the error loop, the reference stack, the follower and the start-up branch and differ in the band gap.

- Widlar, the chosen cell, hangs the band gap from VCC, so the target T is a divider tap of the band gap itself.
- Brokaw builds the band gap above VEE and translates it to the VCC side. A follower matched to the band-gap driver forces V_BG across an rppd, and that current drops the target across a second rppd under VCC. The deck is study/bias/csw_bias_brokaw.sp.

``.venv/bin/python study/bias/compare.py`` runs the bias bench and the headroom bench on both at both corners and the range ends. The run at commit e4b7634 gave:

.. list-table::
   :header-rows: 1

   * - figure
     - Widlar
     - Brokaw
   * - npn13G2 devices
     - 27
     - 41
   * - rppd resistors
     - 20
     - 22
   * - supply at typ (uA)
     - 665
     - 751
   * - worst swing error (%)
     - 4.96
     - 11.60
   * - tail error at typ (%)
     - 1.09
     - 2.92
   * - worst settling (ns)
     - 104.6
     - 100.3
   * - worst VBN droop (mV)
     - 3.17
     - 3.16
   * - highest Vce (V)
     - 1.406
     - 1.437
   * - lowest conducting Vce (V)
     - 0.476
     - 0.402
   * - highest Vbc (V)
     - 0.310
     - 0.401

The Brokaw core follows VCC. Its amplifier has little gain on resistor loads, so at typ and 125 C its swing error moves from 6.98% at 3.135 V to 11.60% at 3.465 V, over the 10% limit, where the Widlar cell moves from 2.84% to 3.95%. Its band-gap driver also sits at 0.40 V of Vbc at 0 C and 3.135 V. In the Widlar cell VCC reaches V_BG only through the Vbe of the shunt XQB3. It also needs 14 fewer npn13G2 and draws less current, so it is the cell.

The settling row reads the end of the supply ramp for both circuits, as explained under Figures, so it does not tell them apart.
