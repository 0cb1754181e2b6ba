T units
=======

The source paper states every delay of its library as a multiple of one time unit, T, the propagation delay of its single differential pair DBUF3 (section 3 and table 1 of "Bipolar VLSI, an application for a high performance microcontroller"). Our DBUF3 is csw_buf, and each current option has its own T. Every arc of the other cells is also given in T units of the csw_buf of the same option and corner.

Definition
----------

As in the paper, T is taken between differential crossovers, from the point where A crosses A_N to the point where X crosses X_N. We measure it on the netlist that ``signoff extract`` writes, with the tail fed from the configuration's VBN fixture, at one reference point of the characterisation grid.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - input drive
     - A and A_N as opposite straight ramps between VCC - 0.25 V and VCC, 40 ps from 20% to 80%
   * - load
     - 8 fF on X and on X_N, about one csw_buf input (7.5 fF to 7.7 fF at typ and 8.5 fF to 8.9 fF at slow in the Liberty of ``make`` at commit 219b089)
   * - T
     - the slower of the rising and the falling input

The characteriser measures the crossover at every grid point, and ``make tunits`` prints the reference entry together with the swing.

Results
-------

The figures below were printed by ``make tunits`` at commit 219b089 on 8 cores, on the characteriser's linear model of the extracted csw_bias. The paper's T is from its own bipolar process, with 160 mV of swing and the load resistors given in the table.

.. list-table::
   :header-rows: 1

   * - option
     - R_L
     - T at typ
     - T at slow
     - slow over typ
     - paper's T (its R_L)
   * - csw_buf_50
     - 5.0 kOhm
     - 36.58 ps
     - 47.02 ps
     - 1.29
     - 811 ps (3.2 kOhm)
   * - csw_buf_100
     - 2.5 kOhm
     - 20.43 ps
     - 25.65 ps
     - 1.26
     - 580 ps (1.6 kOhm)
   * - csw_buf_200
     - 1.25 kOhm
     - 12.23 ps
     - 15.04 ps
     - 1.23
     - 508 ps (800 Ohm)

The rising and falling crossovers differ by less than 0.8 ps in every case. Our T falls almost in proportion to R_L (3.0 times from 50 to 200 uA), while the paper's fell only 1.6 times. Our delay is set by the load resistor charging the collector, wiring and next-stage capacitance, whereas the old process was also limited by the transit time of its transistors.

Crossover and single-ended delays
---------------------------------

The Liberty tables carry single-ended delays, from the input's 50% point to the output's own 50% point, because a timing tool times X and X_N as two nets. With straight input ramps the crossover lies between the two single-ended figures of the same input edge. The rising output has the longer transition, since it charges through R_L while the falling output is pulled down by the switch, and at 100 and 200 uA it also crosses its 50% point first. At the reference point the two single-ended figures differ by up to a factor of 1.6 at 200 uA.

.. list-table::
   :header-rows: 1

   * - option at typ
     - A to X rise
     - A_N to X_N fall
     - crossover, A rising
   * - csw_buf_50
     - 40.60 ps
     - 34.88 ps
     - 36.58 ps
   * - csw_buf_100
     - 17.31 ps
     - 21.70 ps
     - 20.43 ps
   * - csw_buf_200
     - 8.82 ps
     - 14.00 ps
     - 12.23 ps

A T-unit ratio of two arcs therefore uses crossover delays on both sides, never a Liberty entry over a crossover.

A cell driven by another cell's output sees two exponential rails of unequal shape instead of straight ramps, and it can switch later than both single-ended figures, so a path summed from the tables can read early (a chain of csw_buf_100 at typ was seen doing so).

Level shifter
-------------

``make tunits`` also prints every other characterised cell's crossover delays at the reference point, divided by the T of the csw_buf of the same option and corner. For csw_ls the crossover is taken between X2 and X2_N and between X1 and X1_N, from the crossover of A and A_N. The figures below come from the same ``make tunits`` run at commit 219b089. The rising and falling crossovers differ by less than 0.02 ps, so one figure stands for both.

.. list-table::
   :header-rows: 1

   * - option
     - A to X2 at typ
     - A to X1 at typ
     - A to X2 at slow
     - A to X1 at slow
   * - csw_ls_50
     - 15.91 ps, 0.44 T
     - 23.96 ps, 0.65 T
     - 19.20 ps, 0.41 T
     - 30.18 ps, 0.64 T
   * - csw_ls_100
     - 8.36 ps, 0.41 T
     - 12.84 ps, 0.63 T
     - 11.03 ps, 0.43 T
     - 17.18 ps, 0.67 T
   * - csw_ls_200
     - 4.74 ps, 0.39 T
     - 7.69 ps, 0.63 T
     - 6.38 ps, 0.42 T
     - 10.35 ps, 0.69 T

A follower stage costs well under one T, because it drives its load through its own emitter and not through R_L. Its falling side is pulled down by the sink current alone, so the single-ended fall delays in the Liberty are several times the rise delays (29.3 ps against 8.2 ps from A to X2 for csw_ls_50 at the reference point), while the crossover stays symmetric. The T ratios of csw_ls_100 and csw_ls_200 grow by up to 0.06 T from typ to slow, so a slow-corner delay predicted from the typical ratio would come out up to 9% short for these arcs.

Multiplexer
-----------

The source paper gives its 4:1 multiplexer as 1.39 T from a data input, 1.76 T from S0 and 2.29 T from S1 (section 3 of "Bipolar VLSI, an application for a high performance microcontroller"). The figures below are the worst crossover delays of csw_mux4 over its four data inputs and from each select, printed by the same ``make tunits`` run at commit 219b089. The characterisation of the CI run at commit 32c6e87 on the extracted csw_bias without its compensation capacitor gave the same figures within 0.01 T. Each is taken in the side state that its Liberty arc names, and the selects in their same-sense state.

.. list-table::
   :header-rows: 1

   * - option and corner
     - data
     - S0
     - S1
   * - csw_mux4_50, typ
     - 2.34 T
     - 3.47 T
     - 4.56 T
   * - csw_mux4_100, typ
     - 2.02 T
     - 3.06 T
     - 3.94 T
   * - csw_mux4_200, typ
     - 1.89 T
     - 2.67 T
     - 3.21 T
   * - csw_mux4_50, slow
     - 2.26 T
     - 3.37 T
     - 4.45 T
   * - csw_mux4_100, slow
     - 1.97 T
     - 3.01 T
     - 3.92 T
   * - csw_mux4_200, slow
     - 1.82 T
     - 2.60 T
     - 3.24 T
   * - the paper
     - 1.39 T
     - 1.76 T
     - 2.29 T

Every arc of csw_mux4 is slower in T units than the paper's. X and X_N each carry the collectors of four data switches and a 46 um bus, where csw_buf's carry one collector, and our T is set by the load charging rather than by transit time, so the extra capacitance shows in full. Each select level adds about one T at 50 uA and about 0.7 T at 200 uA, against the paper's 0.37 T and 0.53 T. A select edge must first charge the emitter node of the data pair it turns on, which is a larger share of a faster gate's delay in our process. The ratios move by at most 0.1 T between typ and slow.

Swing
-----

The swing is the tail current times R_L. ``make tunits`` reads the tail current of the extracted netlist at its operating point with A high, and the resistance of the extracted load bodies, simulated alone at the same corner and temperature. The hand figure is 0.1 V over Re times R_L, which is 250 mV for every option.

.. list-table::
   :header-rows: 1

   * - corner
     - option
     - tail current
     - extracted R_L
     - I times R_L
     - X minus X_N
   * - typ
     - csw_buf_50
     - 50.60 uA
     - 4999.8 Ohm
     - 253.0 mV
     - 252.6 mV
   * - typ
     - csw_buf_100
     - 101.08 uA
     - 2498.9 Ohm
     - 252.6 mV
     - 252.2 mV
   * - typ
     - csw_buf_200
     - 202.07 uA
     - 1249.8 Ohm
     - 252.5 mV
     - 252.1 mV
   * - slow
     - csw_buf_50
     - 46.18 uA
     - 5582.4 Ohm
     - 257.8 mV
     - 256.3 mV
   * - slow
     - csw_buf_100
     - 93.17 uA
     - 2775.0 Ohm
     - 258.5 mV
     - 257.0 mV
   * - slow
     - csw_buf_200
     - 190.06 uA
     - 1372.7 Ohm
     - 260.9 mV
     - 259.3 mV

At the slow corner the tail current falls by about 8% while rppd rises by about 11%, so the swing holds within 4.4% of 250 mV. The output levels differ from I times R_L by 0.2% at typ and 0.6% at slow, which is the base current of the switch and the current that the off side still carries.

Checks
------

``tests/test_crosscheck.py`` holds these figures to a second simulation and to the hand figures. It runs its own ngspice deck at the reference point with a fixed 0.2 ps step and finds every time with ngspice's own ``meas`` statements.

- The crossover of each edge agrees with the characteriser's within 2% or 0.3 ps, and so does the single-ended delay from A to X. The second simulation feeds VBN from the extracted csw_bias, where the characteriser uses its linear model.
- In the second simulation the crossover lies between the single-ended 50% points of X and X_N, which at this point lie 4.4 ps to 5.7 ps apart at typ in the run at commit 4e27366 (the table under Crossover and single-ended delays).
- I times R_L agrees with the output levels within 1% and with 250 mV within 2% at typ, and the extracted R_L with its nominal value within 1%.

A factor of two in T or in the swing fails these checks. The rising and falling crossovers differ by less than 2%, so an edge swapped between them would not show, and it would not change T by more than that either. signoff's arcs check also simulates the single-ended delays again.
