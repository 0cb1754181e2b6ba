Characterisation
================

Every cell is characterised on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the same kit model sections and input levels that signoff's own arcs check uses. signoff's fixture is the extracted csw_bias, with its VCC pin on a supply of its own (``VFIX FIXVCC 0 {vdd}``). The characteriser feeds VBN from a linear model of that extracted cell at each corner (section Linear model of the bias cell). ``make characterise`` runs ``python -m clearswing.characterise`` at the typical and the slow corner of the locked limits file and writes one results file a corner into build/characterise. ``make lib`` turns each into lib/clearswing_CORNER.lib, and ``make verilog`` takes the specify delays of every model from the typical Liberty.

Method
------

Each input pair, such as A and A_N, is driven by straight ramps of opposite sense between the levels of the configuration, so the input crossover and both inputs' 50% points fall at the same time. Both outputs carry the same load capacitor to VEE. The cell's VCC and VBN pins are fed through zero-volt sources, so the cell's own supply current is told apart from the fixture's.

A cell with more than one input pair, such as csw_mux4, is characterised one pair at a time while the other pairs stay at a side state. ``clearswing.logic`` reads the output functions and takes the state of the other pairs with the fewest true pins under which the switching pair reaches an output in the same sense, and the first such state in port order. The Liberty arcs of that pair carry the state as their ``when`` condition, with both pins of every other pair, and so do the leakage states of its runs. signoff's arcs check then simulates exactly that state.

A select of csw_mux4 also reaches X inverted, in the state with the two selected data inputs the other way round (S0 rising with A0 high and A1 low pulls X down). With the data inputs reversed the cell is the same circuit with X and X_N exchanged, so the characteriser writes those arcs from the other output's tables of the same run, with their own ``when`` condition and the opposite sense, instead of running the state again. The extracted wiring of X and X_N differs by about 3% (the cell note, section csw_mux4), and signoff's arcs check simulates these arcs in their own state.

Every cell, corner and input pair gets three ngspice processes. The first solves the operating point of each input state. The other two run every grid point of one input edge each, changing slew and load with ``alterparam`` and ``reset`` and writing each transient with ``wrdata``. Every process has its own run folder and one thread, and the processes are spread over all the cores that the scheduler gives the job.

Each grid point starts from a nodeset of every net inside the cell and the fixture, taken from the first process. On the extracted csw_bias, the operating point from 0 V needed gmin stepping, about 1,100 Newton iterations, and on some input states KLU found the matrix singular, so the first process uses ngspice's own sparse solver. With the nodeset the operating point takes under ten iterations. Top-level nets are left out of the nodeset, because KLU refuses one on a net held by a source. A one-off run of the first grid point of csw_buf_50 at typ with and without the nodeset gave waveforms that differ by at most 1e-9 in any column.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
     - Liberty
   * - delay
     - from the input's 50% point to the output's 50% point, taken between the output's own settled levels
     - cell_rise, cell_fall
   * - transition
     - 20% to 80% of the output's own swing
     - rise_transition, fall_transition
   * - input capacitance
     - charge that the input source delivers beyond the steady base current, over the input swing, averaged over the grid
     - capacitance, rise_capacitance, fall_capacitance
   * - leakage
     - power into the cell's own VCC and VBN pins in each steady state
     - leakage_power, cell_leakage_power
   * - switching energy
     - energy into the same pins over one edge, beyond the steady power before and after the input crossing, less C VDD^2 / 2 for each output transition
     - internal_power on the first true output from A (X of csw_buf, X2 of csw_ls)
   * - crossover
     - from the input crossover to the output crossover, for a cell with one output pair
     - none; it gives the T units
   * - settled levels
     - the highest 0 and the lowest 1 of each output over the grid
     - none; they give the csw_ls output windows

The thresholds are 50% for input and output and 20% and 80% for transitions, written into the Liberty header. A ramp of transition s runs for s / 0.6 from level to level. The true input of each pair carries ``complementary_pin``, and VBN is an analog input with no timing.

csw_bias has no logic, so it gets one operating point at each corner instead. Its Liberty entry holds its area, one leakage figure (VCC times the current of its VCC pin, with VBN unloaded) and VBN as an analog output with no function. Its Verilog model declares the ports and leaves VBN undriven. tests/test_crosscheck.py holds the typical figure within 0.2% of VCC times the supply current that the bias bench reads in its own operating point with one 200 uA buffer.

A current-steering gate draws its tail current whatever its state, so its leakage is its whole static power. Its supplies give within 1 fJ of the static power over an edge anywhere on the grid, because the load charge of a rising output comes from the tail current that the falling side gives up. A power tool adds C VDD^2 / 2 for every transition of an output net, as for a rail-to-rail net. The internal energy in the Liberty is therefore the supply energy less that amount for every output, which makes it negative (-86.9 fJ for a rising A of csw_buf_50 at 0.04 ns and 8 fF at typ, in the Liberty of the CI run at commit aa59641) and the tool's total right. The whole event is booked on the first true output, with the load taken as equal on every output net. csw_ls has four outputs and books four transitions on X2.

Grid and time steps
-------------------

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input transition (index_1)
     - 0.01, 0.02, 0.04, 0.12 and 0.36 ns
   * - load on each output (index_2)
     - 2, 4, 8, 24 and 72 fF

The reference point for T units and for the Verilog delays is 0.04 ns and 8 fF. Each transient runs for its ramp plus six R_L C time constants (at least 0.5 ns), where C is the load plus 15 fF of the cell's own. The largest time step is the smaller of a twentieth of the ramp and a fiftieth of 2.2 R_L C, between 0.25 ps and 10 ps. A select edge of csw_mux4 first charges the emitter node of the data pair that it turns on, so its output settles more slowly than R_L C alone. In our first characterisation of csw_mux4 the 50 uA option's output still rose with a time constant of about 140 ps at 2 fF after S1 moved, against 85 ps for R_L C, and the least window is therefore 0.75 ns after an S0 edge and 1.0 ns after an S1 edge (``SETTLE_SCALE`` of the family). A measurement fails when an output does not cross a threshold in the window, moves by more than 1% of its swing in the last tenth of the window, or swings less than half of I times R_L.

The transients run with KLU, Gear integration and a reltol of 1e-3, which is ngspice's default and the value of signoff's own decks. We tried 1e-4 against it in one-off runs of the characteriser on csw_buf_50 and csw_ls_200 at both corners, pinned to two cores with csw_bias as the fixture. No delay or transition moved by more than 0.02 ps, and 1e-4 cost 15% more CPU time.

Before we chose these steps we compared them with a fixed 0.5 ps step (csw_buf_50 at typ) and a fixed 0.25 ps step (csw_buf_200 at slow), in one-off runs of the characteriser's ``run_pair`` on a 6 by 6 grid with its step settings changed. No delay or transition moved by more than 0.64 ps, about a tenth of the arcs check's allowance of 5% or 2 ps, and the cost of a transient in a whole run fell from about 0.29 s, with twice as many steps on the output edge and a window of eight time constants (at least 1 ns), to 0.17 s.

Agreement with signoff
----------------------

In the ``make test`` run at commit 219b089 on 8 cores, with the linear model in the characterisation and the extracted csw_bias in signoff's fixture, all 1,554 arcs items of csw_buf, csw_ls and csw_mux4 passed. Every delay and slew item of csw_buf stayed within 43% of its allowance of 5% or 2 ps, and every one of csw_ls within 21%. The closest were the select slews of csw_mux4_100 at slow, 0.12 ns and 2 fF, where the table read 5.4% over ngspice for S1_N to X_N (67.25 ps against 63.80 ps) and passed the check. The linear model moves these entries by under 0.02%, so the gap lies between our measurement of a select edge and signoff's, not in the fixture.

Earlier, in the CI run at commit 235341c on 8 cores, signoff's arcs check simulated every delay and slew table of csw_buf and csw_ls again at one grid point and at the bends it picked, 438 items in all. Every item passed and used at most 36% of its allowance of 5% or 2 ps. The largest error was 1.8%, on a rising transition of csw_buf_50 at slow and 0.36 ns input transition, and the largest of csw_ls was 1.6%, on the A to X1 transition of csw_ls_200 at slow. The input capacitances agreed within 5.7%, against the check's factor of 1.35, and the energy items pass.

signoff's leakage item sums the power of every source on the cell's own ports and inputs. While the fixture's reference of about 48 uA hung from the cell's VCC node, the item charged it to the cell and read 330 uW for csw_buf_50 at typ in the CI run at commit a539f8d on 8 cores, so the leakage items of csw_buf_50, csw_buf_100 and csw_ls_50 stood open with a 'tool:' reason. The fixture now draws from a supply of its own, the three 'tool:' rows are removed, and every leakage item of csw_buf and csw_ls passes in the CI run at commit aa59641 on 8 cores. The Liberty as committed at 235341c gives csw_buf_50 164.5 uW and csw_ls_50, with its two sinks, 328 uW at typ. tests/test_crosscheck.py also holds each Liberty state within 2% of VCC times the nominal tail current, and for csw_ls within 2% of VCC times both sink currents.

The bias cell as the fixture
----------------------------

Until commit a618c17 a plain reference fed VBN (an rppd from FIXVCC into a diode-connected npn13G2 with the Re of a 50 uA tail). We ran signoff's arcs check with csw_bias as the fixture against the Liberty characterised on that reference, in a scratch copy of commit d2fcfb4 with only the fixture changed, on 8 cores. All 36 leakage items and every capacitance and energy item passed, but 62 of the 528 delay and slew items failed, by up to 24%. The largest errors were on small delays at 0.12 ns input transition and 2 fF (csw_buf_100 read 16.1 ps against the table's 12.5 ps at slow). The bias cell holds VBN through a 50 Ohm ballast from its follower, where the reference was a diode of several hundred Ohm, so the tail current moves differently while the input pair switches. After the characterisation on csw_bias every arcs item passed in the same scratch copy.

Linear model of the bias cell
-----------------------------

A transient on the extracted csw_bias solves its 27 npn13G2 at every time step. VBN moves only a few millivolts while a cell switches, and in that range the bias cell is linear. ``make characterise`` therefore solves, at each corner, the open-circuit VBN of the extracted csw_bias and its output impedance from 1 MHz to 1 THz (``clearswing.bias_model``). It fits a rational impedance to the samples by vector fitting and writes it as a linear subcircuit (``csw_bias_linear``), a voltage source behind a state-space network of capacitors, resistors and controlled sources. The characteriser swaps that subcircuit for csw_bias in every fixture. signoff's logic and arcs checks keep the extracted cell itself.

The fit is refused if it misses any sample by more than 1%, or if its real part falls below zero anywhere from 1 kHz to 10 THz, because a load could then make the model oscillate. The drawn csw_bias failed that test before it had its compensation capacitor (the bias cell note, section Loop stability).

.. list-table::
   :header-rows: 1

   * - corner
     - open-circuit VBN
     - resistance at DC
     - worst fit error
     - poles
   * - typ
     - 0.8719 V
     - 56.78 Ohm
     - 0.0053%
     - 12
   * - slow
     - 0.7738 V
     - 73.47 Ohm
     - 0.0129%
     - 12

The figures come from ``make`` at commit 219b089, which writes them into build/characterise/CORNER.json. We characterised csw_buf_100, csw_ls_50 and csw_mux4_100 at both corners once more with the extracted csw_bias in the fixture, in a one-off run of the characteriser at the same commit with the model swap left out. Over the whole grid no delay or transition moved by more than 0.03% or 0.02 ps, and that run took 1.54 s of ngspice time a transient against 0.37 s with the model. tests/test_crosscheck.py holds the typical delay and crossover of each csw_buf option at the reference point within 2% of a second simulation on the extracted csw_bias, and tests/test_bias_model.py holds the realised subcircuit within 0.01% of its fit in an ngspice AC run.

Cost and the full library
-------------------------

The characterisation of csw_buf and csw_ls in three options at both corners is 12 processes and 600 transients. In the CI run at commit 235341c pinned to two cores it took 39.4 s, 0.130 s of ngspice time a transient. Earlier pinned runs of the three csw_buf cells alone gave 0.160 s to 0.183 s a transient (0.174 s at commit d329cbc and 0.160 s at commit b860c5a), which is the figure the projection below uses.

For the whole library we count the 276 arc edges of the design review over three options and two corners. One transient gives an edge of the true arc and the opposite edge of the complement arc, so a 5 by 5 grid needs about 3,450 transients. Our first estimate, at three times the highest of the csw_buf costs above for every arc, came to about 16 minutes on two cores, and twice that if every arc needs a second side state. A 6 by 6 grid would take 1.44 times as long, which leaves too little of the 60 minutes for the routed block and the faults, so we chose 5 by 5. The present cost of a transient and the projection of the whole CI run are in the stage time note, section Projection for the full library.
