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
