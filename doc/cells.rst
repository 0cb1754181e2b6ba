Cells
=====

Every cell sits on the CswSite row template. The Metal1 rails run along the top and bottom edges, the VBN track crosses the cell on Metal3 at mid-height, and the npn13G2 bodies stand in four tiers from VEE upwards (tail, level 1, level 2, level 3) with the load resistors in a band under VCC. The generators place each body with its substrate ring at least 0.2 um inside the cell edge, so the rings of abutting cells never touch.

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

The table gives the windows in volts under VCC. The signoff logic check passes on all three options at both corners with them.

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

The narrowest window is X1 of csw_ls_50, 20 mV wide. Its lowest 1 is set by the typical corner, where Vbe is largest and the 1 settles 1.541 V under VCC. Its highest 0 is set by the slow corner, where Vbe is smallest and the 0 settles 1.587 V under VCC. These levels come from the characterisation of the CI run named in the stage time note.

Parts not built yet
-------------------

The parts below are planned and listed in the pending list. Where a study has already shown a fault in the plan, the rule that the part must keep is written here and in its pending row.

.. list-table::
   :header-rows: 1

   * - part
     - rule it must keep
   * - csw_bias
     - The reference current must come from a voltage that follows neither VCC nor temperature, still dropped across an rppd ratioed to R_L. A reference that hangs from VCC lets the swing run to 304 mV at 3.465 V and 125 C.
   * - csw_bias
     - The reference npn13G2 must stay under the 1.5 V Vce limit. At 2 Vbe below VCC it sits at 1.54 V at typ.
   * - csw_bias and the power grid
     - Each VBN net carries at most 64 tails for each bias cell on it. Bias cells on one net run in parallel and are spread along the rows. The routed check has to count tails and bias cells on every VBN net.
   * - csw_buf_oc
     - An open-collector buffer in each current option, with no load resistors of its own. It is the only cell whose output may be loaded by csw_term.
   * - csw_term
     - A terminator loads only the output of csw_buf_oc of the same option. Spare outputs of ordinary gates stay unterminated, because a terminator beside a gate's own R_L halves the swing.

The studies behind these rules are in the section Second review of the plan of the design review note.
