Cells
=====

Every cell sits on the CswSite row template. The Metal1 rails run along the top and bottom edges, the VBN track crosses the cell on Metal3 at mid-height, and the npn13G2 bodies stand in four tiers from VEE upwards (tail, level 1, level 2, level 3) with the load resistors in a band under VCC. The generators place each body with its substrate ring at least 0.2 um inside the cell edge, so the rings of abutting cells never touch. No cell draws Metal2 or Metal3 in the rail bands along the top and bottom edges, where the power grid drops its via stacks, and every pin shape covers the whole Metal2 pad of the via under it (the design review note, section Third review of the plan, R18).

A row of ptap1 ties, one a site, runs along the VEE edge under the rail. The ties are centred on the edge, so a flipped neighbour row lays its ties exactly on ours and the strip continues from cell to cell.

csw_buf
-------

csw_buf is the reference cell, DBUF3 of the source paper. The pair takes level 3 inputs. Its joined emitters reach the tail through two level-fill diodes, so the tail collector sits at VCC - 3 Vbe as in every other gate. The tail's base is VBN and its emitter resistor drops 0.1 V.

.. list-table::
   :header-rows: 1

   * - instance
     - role
     - device
   * - XQA, XQAN
     - level 3 pair, bases A and A_N, collectors X_N and X
     - npn13G2, Nx = 1
   * - XQF2, XQF1
     - level-fill diodes for level 2 and level 1
     - npn13G2, Nx = 1, collector tied to base
   * - XQT
     - tail, base on VBN
     - npn13G2, Nx = 1, 2 or 4
   * - XRX, XRXN
     - loads R_L from VCC
     - rppd, 0.5 um wide
   * - XRE
     - tail emitter resistor to VEE
     - rppd, 0.5 um wide

The three options share one layout plan and are 26 sites wide. Only the tail body, the emitter resistor and the load length change.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - place
   * - A, A_N
     - input, level 3
     - Metal2
     - adjacent tracks between the two pair columns
   * - X, X_N
     - output, level 3
     - Metal2
     - tracks 0 and 1 at the left edge
   * - VBN
     - bias input
     - Metal3
     - the VBN track
   * - VCC, VEE
     - supply
     - Metal1
     - the rails

The output pair needs one crossing, because the pin order puts X left of X_N while the pair puts the X_N collector on the left. X runs on a Metal2 line above the collectors to the left edge, and X_N rises on Metal1.

The three options are characterised at both corners into lib/. Their T units and swings are in the T-unit note, and the method in the characterisation note.

csw_ls
------

csw_ls brings a level 3 pair down to level 2 and level 1. Each side is a chain of an emitter follower, a follower diode, an rppd head resistor and a sink on VBN. The follower's emitter is X2, one Vbe under its base, and the diode's emitter is X1, one Vbe lower again. The head resistor drops 0.65 V at the option current, so the sink's collector stays inside the headroom window at both ends of the VCC range. The sink and its emitter resistor are a copy of the tail of a gate of the same option, so both followers run at the option current and the cell draws twice the current of a gate.

.. list-table::
   :header-rows: 1

   * - instance
     - role
     - device
   * - XQF, XQFN
     - emitter followers, bases A and A_N, emitters X2 and X2_N
     - npn13G2, Nx = 1
   * - XQD, XQDN
     - follower diodes from X2 down to X1 and from X2_N down to X1_N
     - npn13G2, Nx = 1, collector tied to base
   * - XRH, XRHN
     - head resistors from X1 and X1_N to the sink collectors
     - rppd, 0.5 um wide, 13, 6.5 or 3.25 kOhm
   * - XQS, XQSN
     - follower sinks, base on VBN
     - npn13G2, Nx = 1, 2 or 4
   * - XRS, XRSN
     - sink emitter resistors to VEE
     - rppd, 0.5 um wide

The followers and diodes stand in the level 3 and level 2 tiers, one column a side. Both sinks sit in the first column, XQS in the tail tier and XQSN in the level 1 tier, so an Nx = 4 sink spans the width of both columns. The four resistors stand upright in a strip right of the devices. Every option is 39 sites wide.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - place
   * - A, A_N
     - input, level 3
     - Metal2
     - tracks 12 and 13, level with the follower bases
   * - X2, X2_N
     - output, level 2
     - Metal2
     - tracks 12 and 13, between the level 2 and level 3 tiers
   * - X1, X1_N
     - output, level 1
     - Metal2
     - tracks 12 and 13, between the level 1 and level 2 tiers
   * - VBN
     - bias input
     - Metal3
     - the VBN track
   * - VCC, VEE
     - supply
     - Metal1
     - the rails

Output windows
~~~~~~~~~~~~~~

The level 2 and level 1 outputs sit one and two Vbe under VCC, and Vbe depends on the option current and the corner. Each csw_ls option therefore has its own ``levels`` windows in its [[cell]] entry of the sign-off configuration. ``make windows`` derives them from the settled output levels that the characteriser records over the whole grid at both corners. A window's highest 0 lies at least 10 mV above the highest simulated 0, and its lowest 1 at least 10 mV below the lowest simulated 1, both rounded outward to 5 mV. tests/test_windows.py fails when the configured windows differ from a fresh derivation.

The table gives the windows in volts under VCC. The signoff logic check passes on all three options at both corners with them, and on csw_buf with its level 3 windows, in both CI runs at commit 235341c (8 cores and 2 cores).

.. list-table::
   :header-rows: 1

   * - option
     - X2 highest 0
     - X2 lowest 1
     - X1 highest 0
     - X1 lowest 1
   * - csw_ls_50
     - 0.905
     - 0.785
     - 1.575
     - 1.555
   * - csw_ls_100
     - 0.930
     - 0.805
     - 1.625
     - 1.595
   * - csw_ls_200
     - 0.960
     - 0.825
     - 1.685
     - 1.635

The narrowest window is X1 of csw_ls_50, 20 mV wide. Its lowest 1 is set by the typical corner, where Vbe is largest and the 1 settles 1.541 V under VCC. Its highest 0 is set by the slow corner, where Vbe is smallest and the 0 settles 1.587 V under VCC. These levels come from the characterise stage of the CI run at commit 235341c.

csw_mux4
--------

csw_mux4 is the 4:1 multiplexer, X = A[S1 S0]. One tail current is steered down a three-level tree. The S1 pair at level 1 picks a half, the S0 pair of that half at level 2 picks a data pair, and the data pair at level 3 steers the current into one of the loads. The device bodies, loads and emitter resistor are those of csw_buf of the same option.

.. list-table::
   :header-rows: 1

   * - instance
     - role
     - device
   * - XQA0, XQA0N to XQA3, XQA3N
     - data pairs at level 3, bases Ak and Ak_N, collectors X_N and X, emitters E0 to E3
     - npn13G2, Nx = 1
   * - XQS0L, XQS0LN
     - S0 pair at level 2 under data pairs 0 and 1, bases S0 and S0_N, collectors E1 and E0, emitters L0
     - npn13G2, Nx = 1
   * - XQS0H, XQS0HN
     - S0 pair at level 2 under data pairs 2 and 3, bases S0 and S0_N, collectors E3 and E2, emitters L1
     - npn13G2, Nx = 1
   * - XQS1, XQS1N
     - S1 pair at level 1, bases S1 and S1_N, collectors L1 and L0, emitters T
     - npn13G2, Nx = 1
   * - XQT
     - tail, base on VBN
     - npn13G2, Nx = 1, 2 or 4
   * - XRX, XRXN
     - loads R_L from VCC
     - rppd, 0.5 um wide
   * - XRE
     - tail emitter resistor to VEE
     - rppd, 0.5 um wide

The switches stand in eight columns at the npn pitch, so every option is 96 sites wide (46.08 um), the fewest that hold the eight data switches.

.. list-table::
   :header-rows: 1

   * - tier
     - devices by column, from 0 at the left edge
   * - level 3
     - XQA0, XQA0N, XQA1, XQA1N, XQA2, XQA2N, XQA3, XQA3N in columns 0 to 7
   * - level 2
     - XQS0LN, XQS0L, XQS0HN, XQS0H in columns 2 to 5
   * - level 1
     - XQS1N in column 2, XQS1 in column 4
   * - tail
     - XQT in column 3, with XRE lying across the tier to its right

Each collector rises on Metal2 into the emitter bar of the pair above it. XQS0L and XQS0HN sit under the pairs they feed, while XQS0LN and XQS0H jog one column outwards to data pairs 0 and 3. The tail collector rises into the Metal2 bar that joins the S1 emitters. The loads lie end to end in the band under VCC, with their output heads either side of the cell's middle.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - place
   * - A0 to A3, A0_N to A3_N
     - input, level 3
     - Metal2
     - tracks 12, 35, 58 and 82 and the next ones, between the bases of each data pair
   * - S0, S0_N
     - input, level 2
     - Metal2
     - tracks 47 and 48, under the level 2 bases
   * - S1, S1_N
     - input, level 1
     - Metal2
     - tracks 41 and 42, under the level 1 bases
   * - X, X_N
     - output, level 3
     - Metal2
     - tracks 47 and 48, X rising from its bus and X_N falling from its bus
   * - VBN
     - bias input
     - Metal3
     - the VBN track
   * - VCC, VEE
     - supply
     - Metal1
     - the rails

Symmetry
~~~~~~~~

signoff's arcs check compares the delays of both sides of a pair, so the true and complement wiring of each pair is drawn alike.

- The S0 switches alternate S0_N and S0, so both S0 lines reach two bases 11.2 um apart. The S0_N bases drop on Metal1 to a line just under them, and the S0 bases reach a line 0.6 um lower through Via1 and Metal2, so each line crosses the other's drops on the other metal. S1 is wired the same way, with its pins midway between its two bases and the tail riser beside them.
- X_N runs on a Metal2 bus 0.5 um over the data collectors and X on a bus 1 um above it, both across the same eight columns. At the Metal2 spacing the two buses coupled 5.8 fF, which a differential output sees twice over. At 1 um they couple 1.8 fF.
- The data pairs use the input pair of csw_buf, whose complement pin drops 0.6 um clear of the true pin's via.

The extracted wiring capacitance of csw_mux4_50 is given below in fF, each side summed over all its coupling, from signoff's extraction at commit b495e96. The other options differ by less than 0.02 fF on these nets.

.. list-table::
   :header-rows: 1

   * - pair
     - true
     - complement
   * - A0 to A3
     - 0.76 to 0.82
     - 0.80 to 0.84
   * - S0
     - 2.90
     - 2.64
   * - S1
     - 1.29
     - 1.32
   * - X
     - 5.42
     - 5.58

The three options pass drc, lvs, pex, lef, original, logic, liberty and arcs, and their Liberty and Verilog views are generated like those of the other cells (the characterisation note, section Method, for the side states of the arcs). The headroom bench holds every device of the cell in all 64 input states. In the abutment check the array of every junction holds more npn13G2 emitters than the kit recommends for a chip, which stands open as a 'tool:' row of the pending list.

csw_bias
--------

csw_bias makes VBN for up to 64 tails. A band gap hung from VCC sets a target drop under VCC, an error loop forces the same drop across the reference resistor XRREF, and the current through XRREF runs through the reference npn13G2 XQR, which has the Nx and Re of a 50 uA tail. A follower drives the local node LOC on the bases of XQR and of every tail, so each tail runs at the reference's current density and carries its option's multiple of the reference current. The bias cell note gives the design, the start-up branch and the figures.

.. list-table::
   :header-rows: 1

   * - instance
     - role
     - device
   * - XQB1, XQB2, XQB3, XRB1, XRB2, XRB3
     - band gap between VCC and N (Widlar), XQB2 at four times the area of XQB1
     - npn13G2, rppd
   * - XRN1, XRN2, XQN, XREN
     - band-gap feed from N, a 200 uA sink on LOC, with the start-up tap NM between XRN1 and XRN2
     - rppd, npn13G2 Nx = 4
   * - XRT1, XRT2
     - divider from VCC to N that gives the target T
     - rppd
   * - XRREF
     - reference resistor from VCC to the sense node S
     - rppd
   * - XQIF, XQIS, XQIT, XRCS, XRCT, XQKSD, XQKS, XQKTD, XQKT
     - input followers that shift S and T onto the error pair, with their fill diodes and sinks on LOC
     - npn13G2, rppd
   * - XQEA, XQEB, XRTAIL, XQA1, XQA2, XQBD, XRG
     - error pair with its tail resistor, its fill diodes and the pull-up XRG on the loop output G
     - npn13G2, rppd
   * - XCC
     - compensation of the loop, from G to VCC
     - cap_cmim, 16.8 um by 12 um
   * - XQS, XRS
     - reference source, fed from S and driving the top of the reference stack F
     - npn13G2, rppd
   * - XQD
     - diode between the follower's base F and the reference collector
     - npn13G2, collector tied to base
   * - XQR, XRER
     - reference npn13G2 with the 50 uA Re, base on LOC
     - npn13G2 Nx = 1, rppd
   * - XQF, XQF1, XQF2, XRFS
     - beta-helper follower from F to LOC, its two collector fill diodes and its own 200 uA sink
     - npn13G2, rppd
   * - XRBAL
     - ballast of about 50 ohm from LOC to the VBN pin
     - rppd, 4 um wide
   * - XQSF, XRSU, XQK1, XQK2, XQSU, XQKILL, XRKILL
     - start-up branch, with XQSU from the tap NM into LOC
     - npn13G2, rppd

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - place
   * - VBN
     - output, tail bias
     - Metal3
     - the VBN track
   * - VCC, VEE
     - supply
     - Metal1
     - the rails

The cell is 163 sites wide. Its 27 npn13G2 sit in the four tiers at the npn pitch, and its rppd bodies stand upright in a strip to their right, every one in the same orientation.

.. list-table::
   :header-rows: 1

   * - tier
     - devices, left to right
   * - tail
     - XQK2, XQKILL, XQKS, XQR, XQKT, XQN
   * - level 1
     - XQSU, XQK1, XQS, XQD, XQB3, XQB1, XQB2
   * - level 2
     - XQKSD, XQKTD, XQEA, XQEB, XQBD, XQF, XQIS
   * - level 3
     - XQIF, XQIT, XQA1, XQA2, XQF1, XQF2, XQSF

The reference XQR sits between the mirror devices on LOC (XQKS, XQKT and the Nx = 4 XQN), and the core pair XQB1 and XQB2 sit side by side. An Nx = 4 body closes its tier, because it is wider than one pitch. The ballast XRBAL is the last body of the strip, with its upper head under the VBN track, where a Via1 and a Via2 side by side join it to the track.

A resistor longer than 25.5 um is drawn as equal rppd bodies in series, which snake through columns side by side. Every joint adds the two heads of a body, so the segments together are shorter than the schematic's length by about 0.27 um a joint, taken from the fit of the sized bodies. The extracted resistance then stays that of one body, and the drawn length stays within the 1% that LVS allows after it merges series resistors (XRSU, the worst case, is 0.93% short).

The wiring is Metal1 and Metal2 only. A maze router in clearswing/route.py lays it on a grid of a tenth of the npn pitch across and an eleventh of the tier pitch up, so two neighbouring wires always keep the kit's spacing. A wire either overlaps a device shape of its own net or keeps the spacing from it, which leaves no notch. No Metal2 enters the rail bands.

The capacitor XCC is drawn because the schematic holds it. It lies over the resistor strip in the upper half of the cell, with its Metal5 bottom plate between the VBN track and the VCC rail band and ending with the strip. Each plate is reached by a via stack from a short Metal2 foot, which the router joins to the plate's net like any device terminal. The top plate (G) takes a TopMetal1 strap to a TopVia1 on a Metal5 island left of the bottom plate, and the bottom plate (VCC) takes a Via4 from under it. The two stacks are the cell's only Metal3 besides the VBN track and its only Metal4, because a block's power straps run on Metal4. The generator refuses a capacitor on a net that no device terminal carries, and the LEF obstructs Metal4, Metal5 and TopMetal1 where the cell draws them.

Views and fixture
~~~~~~~~~~~~~~~~~

csw_bias has no logic, so the bias bench stands in for its logic and arcs. Its Liberty entry gives its area, its static power with VBN unloaded and VBN as an analog output, and its Verilog model declares the three ports and leaves VBN undriven. The extracted csw_bias is also the VBN fixture of every other cell in the characterisation and in signoff's logic and arcs checks, with its VCC pin on a supply of its own (the characterisation note, section The bias cell as the fixture).

Parallel use
~~~~~~~~~~~~

A VBN net carries one csw_bias for every 64 tails or part of them, and the cells are spread along the rows. Each cell closes its loop on its own local node, which reaches the VBN pin through the ballast XRBAL, so cells on one net share the load without fighting. The rule the sharing bench holds is:

- at most 64 tails for each csw_bias on the net
- the VEE of any two bias cells on one net within 10 mV of each other, counting the rail drop between them
- the reference resistors of the cells within 1% of each other, which the matching of two drawn XRREF already gives

``make sharing`` runs two cells under these limits with 128 tails of 200 uA, in both orders of the reference mismatch and both signs of the VEE offset, at both corners and the range ends. Every follower conducted and no reference npn13G2 came near saturation (the bias cell note, section Figures). signoff judges the reference Vbc, the reference Vce and the least follower current as the rows sharing_vbc_max, sharing_vce_min and sharing_follower_min. The circulating current that a VEE offset drives through two ballasts is about 100 uA at 10 mV, and the follower's own 200 uA sink is what keeps the lower cell's follower on. A larger offset needs a check of its own before a block relies on it.

Parts not built yet
-------------------

The parts below are planned and listed in the pending list. Where a study has already shown a fault in the plan, the rule that the part must keep is written here and in its pending row.

.. list-table::
   :header-rows: 1

   * - part
     - rule it must keep
   * - csw_bias and the power grid
     - The routed check has to count tails and bias cells on every VBN net, one bias cell for every 64 tails or part of them.
   * - csw_buf_oc
     - An open-collector buffer in each current option, with no load resistors of its own. It is the only cell whose output may be loaded by csw_term.
   * - csw_term
     - A terminator loads only the output of csw_buf_oc of the same option. Spare outputs of ordinary gates stay unterminated, because a terminator beside a gate's own R_L halves the swing.

The studies behind these rules are in the design review note, sections Second review of the plan and Third review of the plan.
