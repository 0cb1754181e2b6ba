Bias cell
=========

csw_bias makes VBN, the base voltage of every tail in a block. A tail is an npn13G2 whose emitter resistor Re drops 0.1 V, and a gate's swing is its tail current times its load R_L. Both resistors are rppd, so what the bias cell must hold constant is the current through a reference rppd, set by a voltage that follows neither VCC nor temperature. The cell is the hand-written schematic cells/csw_bias.cdl, and clearswing/cells/csw_bias.py draws its layout (the cells note, section csw_bias). Every figure here is still from the schematic.

How the swing is set
--------------------

A band gap hangs from VCC and holds its bottom node N at V_BG under VCC. The divider XRT1 and XRT2 between VCC and N gives the target node T at k V_BG under VCC, with k = R_T1 / (R_T1 + R_T2). The error loop forces the sense node S, at the bottom of the reference resistor XRREF, to the same voltage as T. The current in XRREF is therefore k V_BG / R_REF.

That current is the collector current of the source XQS. Its emitter feeds the top of the reference stack F, from where it runs through the diode XQD into the reference npn13G2 XQR and its 2 kOhm Re. The follower XQF drives the local node LOC from F, and LOC is the base of XQR, so XQR sinks whatever XQS delivers and LOC settles at the VBN of that current. Every tail sits at the density of XQR (Nx = 1, 2 and 4 with Re halved and quartered for 100 and 200 uA), so a tail of option n carries n/50 times the reference current and the swing is

    swing = k V_BG R_L,50 / R_REF

which is V_BG times a ratio of rppd resistors. The rppd corner and temperature drop out, and V_BG depends little on VCC.

The band gap is a Widlar cell upside down. XQB1 runs from XRB1, XQB2 has four times its area and runs at a lower current set by XRB3, and the shunt XQB3 holds VCC - N at

    V_BG = Vbe(XQB3) + (R_B2 / R_B3) Vt ln(4 I1 / I2)

Its feed from N is the sink XQN on LOC, so the core current follows the reference current and not VCC. Because XQB3 takes what the other branches leave, VCC moves V_BG only through the Vbe of XQB3.

The error loop's input offset rises with temperature. The error pair's output current has to cover the pull-up XRG, whose voltage grows as the Vbe stack under G shrinks, so the pair is further from balance at 0 C than at 125 C. We set R_B2 a little under the flat point of the band gap, so that V_BG rises slightly with temperature and the swing stays flat. tests/test_bias_hand.py holds V_BG at typ within 2% of the hand figure above, and the reference current within 3% of the drop across XRREF over its resistance.

The loop is compensated at G by XCC, a cap_cmim from G to VCC of about 0.30 pF at typ. The schematic alone settles, but the drawn cell's parasitics close the loop through S, S2, G and LOC, and without XCC the extracted cell rang at about 1.12 GHz with tens of mV at VBN after a current step of a few uA. A capacitor of 0.1 pF from G to VCC settled every case and 0.05 pF was marginal, so we took about three times the least value.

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

Every npn13G2 sink in the cell, the band-gap feed included, hangs from LOC, so a state with LOC low and the core starved has to be ruled out. The start-up branch acts on the core and the loop together. XRSU, fed from VCC through the fill diode XQSF, holds node K at two diode drops (XQK1, XQK2). The band-gap feed resistor is split into XRN1 and XRN2, and the start-up transistor XQSU has its base on K, its collector on the tap NM between them and its emitter on LOC. While the cell is starved, XQSU draws its current from VCC through the core and XRN1 and delivers it into LOC. The core then holds VCC - N near 1 V, the target T sits about 0.5 V under the sense node S, the error pair leaves its output G high and XQS drives the reference stack up, while the same current lifts LOC and turns XQN and XQR on. Once the loop runs, XQKILL on LOC pulls K down and XQSU carries under 0.5 uA. The headroom bench judges XQSU and every other device in this settled state, and no fill stack sits above XQSU. While VCC comes up, before the loop runs, the band-gap feed XQN carries current with more than the kit's vce_max of 1.6 V across it, its base held by LOC, and no bench judges this.

The first start-up fed LOC alone. With the core starved, T sits within a few tens of mV of VCC, the loop asks for no reference current and the follower XQF backs LOC off by whatever the branch adds, so its current ended in XRFS. A fast supply edge kicked the loop out of that state, but on a 1 ms ramp at 0 C the cell stayed starved until VCC reached about 3.10 V at typ and 3.12 V at slow, under the bottom of the range (the design review note, section Third review of the plan, R16).

The table compares the two branches on the ramps of the startup bench. The figure is the VCC from which the tail current stays within 15% of nominal, for one tail, 64 tails, two cells with their XRREF 1% apart in both orders and 10 mV of VEE offset carrying 128 tails, and a dip from the bottom of the range to 2.0 V and back. The first schematic snaps on abruptly, and the npn13G2 self-heating then meets a NaN that stops the run, so ``.venv/bin/python study/startup/compare.py`` runs both schematics and the test tails with self-heating off (``selft=0``). The figures are from its run at commit 832fa68. With self-heating on, the startup bench gives the present cell within 6 mV of these figures (section Figures).

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - load
     - first start-up (V)
     - present start-up (V)
   * - typ, 0 C
     - 1 tail
     - 3.100
     - 2.699
   * - typ, 0 C
     - 64 tails
     - 3.100
     - 2.703
   * - typ, 0 C
     - two cells, order a
     - 3.099
     - 2.687
   * - typ, 0 C
     - two cells, order b
     - 3.097
     - 2.688
   * - typ, 0 C
     - dip, 1 tail
     - 3.100
     - 2.699
   * - typ, 0 C
     - dip, 64 tails
     - 3.100
     - 2.703
   * - typ, 125 C
     - 1 tail
     - 2.492
     - 2.335
   * - typ, 125 C
     - 64 tails
     - 2.492
     - 2.348
   * - typ, 125 C
     - two cells, order a
     - 2.492
     - 2.324
   * - typ, 125 C
     - two cells, order b
     - 2.492
     - 2.324
   * - typ, 125 C
     - dip, 1 tail
     - 2.492
     - 2.335
   * - typ, 125 C
     - dip, 64 tails
     - 2.492
     - 2.348
   * - slow, 0 C
     - 1 tail
     - 3.123
     - 2.777
   * - slow, 0 C
     - 64 tails
     - 3.124
     - 2.794
   * - slow, 0 C
     - two cells, order a
     - 3.123
     - 2.752
   * - slow, 0 C
     - two cells, order b
     - 3.123
     - 2.753
   * - slow, 0 C
     - dip, 1 tail
     - 3.124
     - 2.777
   * - slow, 0 C
     - dip, 64 tails
     - 3.122
     - 2.794
   * - slow, 125 C
     - 1 tail
     - 2.525
     - 2.438
   * - slow, 125 C
     - 64 tails
     - 2.528
     - 2.482
   * - slow, 125 C
     - two cells, order a
     - 2.528
     - 2.430
   * - slow, 125 C
     - two cells, order b
     - 2.528
     - 2.430
   * - slow, 125 C
     - dip, 1 tail
     - 2.527
     - 2.438
   * - slow, 125 C
     - dip, 64 tails
     - 2.528
     - 2.482

After the dip, both cells come back at the VCC at which they start on the plain ramp. Operating points solved from the starved state, with the core nodes at VCC and the loop nodes at VEE, return to the running state at 2.9 V and at the bottom of the range at both corners, 0 C and 125 C, with 1 and 64 tails, and stay there over a 20 us transient (tests/test_startup.py).

Parallel use
------------

Each cell closes its loop on LOC and reaches the VBN pin through the ballast XRBAL, about 50 ohm, so two cells on one net are not two stiff sources in parallel. A VEE offset between two cells drives a current from one LOC into the other through both ballasts, and the follower's own sink XRFS is sized to stay above it, so the lower cell's follower keeps conducting. The rule for several cells on one net is in the cells note, section Parallel use.

Figures
-------

Three benches judge the cell. ``signoff run`` hands them the extracted csw_bias (build/extracted/csw_bias.spice), and ``signoff sim signoff/clearswing.toml bias --schematic`` (or ``startup``, ``sharing``) runs one alone on the schematic. The tables below come from the schematic, before the cell was drawn, and the section Extracted cell compares them with the drawn cell.

The bias bench, ``python -m clearswing.benches.bias``, stands in for the logic of csw_bias and solves DC operating points only. Each option's csw_buf is taken from its extraction and held with A high. The loads are the buffer alone (1 tail), the buffer with 63 more tails of 200 uA, and two bias cells with their XRREF 1% apart in both orders carrying the buffer and 127 more tails. The tail current is the collector current of the buffer's tail npn13G2. R_L is the mean of the buffer's two extracted load resistors, each copied alone into the same run with one swing across it, and the judged swing is the tail current times R_L. The bench prints V(X) - V(X_N) beside it.

The table gives the bias bench's judged figures at each corner and combination, from the spec check of the CI run at commit 832fa68 on 8 cores, on the schematic. Tail error is judged at typ only. Supply is the current that the bias cell draws from VCC with the buffer alone.

.. list-table::
   :header-rows: 1

   * - corner, temperature, VCC
     - tail error (%)
     - swing error (%)
     - VBN droop (mV)
     - supply (uA)
   * - typ, 27 C, 3.3 V
     - 1.22
     - 1.21
     - 0.90
     - 665
   * - typ, 0 C, 3.135 V
     - 0.75
     - 1.44
     - 0.72
     - 644
   * - typ, 0 C, 3.465 V
     - 1.69
     - 1.34
     - 0.71
     - 684
   * - typ, 125 C, 3.135 V
     - 2.54
     - 3.30
     - 1.65
     - 646
   * - typ, 125 C, 3.465 V
     - 3.66
     - 4.43
     - 1.62
     - 684
   * - slow, 125 C, 3.135 V
     - 7.55
     - 4.45
     - 3.17
     - 593
   * - slow, 0 C, 3.135 V
     - 8.61
     - 1.13
     - 1.31
     - 591
   * - slow, 0 C, 3.465 V
     - 6.92
     - 2.11
     - 1.30
     - 627
   * - slow, 125 C, 3.465 V
     - 6.51
     - 5.63
     - 3.13
     - 627

- The limits are 5% of tail error at typ, 10% of swing error and 10 mV of droop, from the specification's bias rows.
- The worst swing is 264.1 mV as tail current times R_L (262.5 mV as V(X) - V(X_N)), csw_buf_200 alone at slow, 125 C and 3.465 V. The single tail reads higher than the loaded ones because the ballast drops the base current of the extra tails.
- The tail current at slow runs 6% to 9% under nominal, because the reference follows rppd so that the swing holds.
- The judged swing runs 0.15% to 0.6% above V(X) - V(X_N), because the switch's base current and the current of the off side do not reach the load.

The startup bench, ``python -m clearswing.benches.startup``, reads the collector current of a probe tail of 200 uA. The probe and the other test tails each hang from VCC through three diode-connected npn13G2, as a gate's tail does, so they conduct only once VCC clears three Vbe. On a 100 ns ramp of VCC to the run's supply, with 1 and 64 tails, settle_ns is the time from which the probe current stays within 1% of its final value, or the whole run where that value lies more than 15% from nominal. On a 1 ms ramp to the top of the range, with 1 tail, 64 tails and two cells (both XRREF orders, 10 mV of VEE offset, 128 tails), and on a dip from the bottom of the range to 2.0 V and back with 1 and 64 tails, startup_v is the VCC from which the probe current stays within 15% of nominal. A run that ends outside the band reads the top of its ramp. Each run of the bench takes only the ramps of the figures that a row of the configuration reads at its corner, temperature and supply, because signoff hands a run no more than that point. The 100 ns ramps therefore run at the range ends and the 1 ms ramps at the corner's own supply, and both at slow with 3.135 V, where the two rows meet. A run at a point that no row reads fails, under ``signoff sim --at`` as well.

The table gives the startup bench's figures from the same spec check. startup_v is judged at the corner's own supply, and settle_ns at both ends of the VCC range.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - startup_v, worst load (V)
     - startup_v, best load (V)
     - settle_ns at 3.135 V
     - settle_ns at 3.465 V
     - settling of one tail (ns)
   * - typ, 0 C
     - 2.704
     - 2.688
     - 100.0
     - 100.0
     - 89.9 to 94.3
   * - typ, 125 C
     - 2.350
     - 2.325
     - 100.0
     - 100.0
     - 85.6 to 89.3
   * - slow, 0 C
     - 2.800
     - 2.754
     - 100.1
     - 100.0
     - 89.6 to 94.3
   * - slow, 125 C
     - 2.488
     - 2.433
     - 100.1
     - 100.1
     - 85.0 to 89.2

- The limits are 2.9 V of start-up voltage and 1000 ns of settling, from the specification's start-up rows.
- With 64 tails the current comes within 1% only as the ramp ends. The tails' collectors rise with VCC, and their collector-base capacitance couples the edge into VBN, which holds the probe more than 1% off until VCC stops. One tail settles 85 ns to 94 ns after the ramp starts, as VCC clears the start-up voltage.
- Two cells on one net start lowest, and 64 tails start highest.

tests/test_bias_hand.py and tests/test_startup.py compare each kind of bench figure once with a hand figure or a second simulation:

- the tail current of each option with the drop across XRREF over its resistance, times the option's multiple, within 3%
- the judged swing of each option with its tail current through a separately simulated load resistor and with V(X) - V(X_N), within 1%
- the droop with the base current of 63 tails through XRBAL, within a factor of 2 (the follower's own output resistance is left out of the hand figure)
- the Vce of XQR from the headroom bench with Vbe(XQF) + Vbe(XQR) - Vbe(XQD) from separate diodes at the same currents, within 15 mV
- the difference of the two follower currents in the sharing bench with the LOC difference over two ballasts plus the difference of the two sinks, within 10%
- startup_v of one tail at typ and 0 C with a DC sweep of VCC up from 0 V in 2 mV steps, within 15 mV, where the middle of the band lies more than 30 mV away
- settle_ns of 64 tails at slow and 0 C with the same run timed by ngspice's own measure statements, within 1%.

The sharing bench (``python -m clearswing.benches.sharing``) puts two cells with XRREF 1% apart on one VBN net with 128 tails and a VEE offset of 10 mV between them, in both orders and both signs of the offset. It solves these four cases as operating points with op, and it steps 64 of the tails on at a 0.2 ns largest step to judge settling and ringing. The sharing stage of the CI run at commit 848596e on 8 cores, which then solved the operating points at both corners and the range ends, gave:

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
     - 1.8 ns to 3.5 ns
   * - VBN peak to peak over the last quarter of the step window
     - 0 uV

The operating-point judgements of the sharing bench are rows of the sign-off configuration (sharing_vbc_max, sharing_vce_min and sharing_follower_min), which signoff judges through ``python -m clearswing.benches.sharing --signoff`` at both corners and the range ends. The least follower current of 100 uA is the follower's own 200 uA sink less the 100 uA that a 10 mV VEE offset drives through both ballasts.

``make sharing`` runs the load steps at each corner's own supply and temperature. It reads the limits and the points of the sharing rows from the configuration and solves the operating points only at the conditions that the rows leave out, so that CI solves none of them twice. With the present rows that leaves the four cases of typ at 27 C and 3.3 V. It fails where a load step or one of its own cases fails, and it names the conditions that it leaves to ``signoff run``.

Extracted cell
--------------

The drawn csw_bias (the cell note, section csw_bias) keeps the schematic's figures. The extracted figures come from the spec check of ``make test`` at commit 545490c on 8 cores, V_BG on the schematic from ``signoff sim signoff/clearswing.toml bias --schematic --corner typ`` at the same commit, and the other schematic figures from the spec check of the CI run at commit 832fa68 on 8 cores.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - V_BG at typ (vbg_mv)
     - 1113.20 mV
     - 1113.07 mV
   * - worst swing error
     - 5.63%
     - 5.53%
   * - worst settle_ns
     - 100.1 ns
     - 100.35 ns
   * - worst startup_v
     - 2.800 V
     - 2.801 V

On the extraction the sharing rows read at most -0.044 V of XQR Vbc, at least 0.72 V of XQR Vce and at least 223 uA of follower current over their eight points in the same run. The wiring capacitance of the drawn cell (273 fF in signoff's pex) lengthens settling by about 0.3 ns.

Loop stability
--------------

The drawn cell without XCC oscillated. With VBN loaded by 1 fF to 300 fF and kicked by a load step of a few uA, the extracted netlist rang up to a limit cycle at about 1.12 GHz, with up to 99 mV peak to peak on VBN, enough to move a tail current by tens of percent. The schematic settled in the same runs, so the parasitics of the drawn cell close the loop through S, S2, G and LOC at that frequency. Loads of 1 pF and more settled, which is why the 64-tail step of the bias bench never showed it, but one csw_bias feeding a few gates rings.

The ringing row judges it. The deck clearswing/benches/ringing.sp steps a 2 uA load onto VBN with 1 fF or 300 fF beside it, and reads the peak-to-peak VBN from 15 ns to 25 ns after the step (ringing.vbn_ringing_mv, at most 0.1 mV, about 0.1% of tail current), at both corners, 0 C and 125 C and both ends of VCC. The fault compensation_removed plants the cell without XCC, and the row must fail on it.

.. list-table::
   :header-rows: 1

   * - corner, temperature, VCC
     - without XCC, 1 fF
     - without XCC, 300 fF
     - with XCC, worst of both loads
   * - typ, 0 C, 3.135 V
     - 30.89 mV
     - 12.10 mV
     - under 0.00012 mV
   * - typ, 0 C, 3.465 V
     - 98.04 mV
     - 97.99 mV
     - under 0.00012 mV
   * - typ, 125 C, 3.135 V
     - 1.89 mV
     - 0.13 mV
     - under 0.00012 mV
   * - typ, 125 C, 3.465 V
     - 99.09 mV
     - 27.59 mV
     - under 0.00012 mV
   * - slow, 0 C, 3.135 V
     - 4.56 mV
     - 1.65 mV
     - under 0.00012 mV
   * - slow, 0 C, 3.465 V
     - 93.98 mV
     - 93.82 mV
     - under 0.00012 mV
   * - slow, 125 C, 3.135 V
     - 0.24 mV
     - 0.06 mV
     - under 0.00012 mV
   * - slow, 125 C, 3.465 V
     - 78.66 mV
     - 4.68 mV
     - under 0.00012 mV

The figures without XCC come from ``signoff sim signoff/clearswing.toml ringing`` on the layout of commit afbe4d8. The figures with XCC come from the spec check of ``make test`` at commit 219b089 on 8 cores, where the worst of the 16 points read 0.00011 mV (slow, 125 C, 3.465 V, 300 fF). In that run settle_ns read at most 102.3 ns and startup_v at most 2.801 V, so the dominant pole at G costs about 2 ns of settling.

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

The candidates were compared before the startup bench existed. Their settling row reads the end of the supply ramp on a buffer's supply current for both circuits, so it does not tell them apart.
