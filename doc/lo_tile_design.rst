LO tile design notes
====================

The LO quadrature tile is a four-stage RC polyphase network that drives the gates of eight nfet_01v8_lvt mixer devices directly, beside a replica bias (Design Techniques for Low Power High Bandwidth Upconversion in CMOS, Sections 3.1 and 4). It is designed schematic first. The schematics are ``cells/lo_path.spice``, ``cells/lo_bias.spice`` and ``cells/lo_tile.spice``, and every passive in them is an instance of a role cell drawn by ``layout/roles.tcl``. These notes record the choices that the sizing input carries and the runs that made them.

Mixer and replica finger width
------------------------------

The gate level of the mixer is the voltage of a diode-connected replica of one mixer device, fed by a pfet_01v8_lvt mirror from the 10 uA reference. Each model bin of nfet_01v8_lvt has its own corner and temperature behaviour, so the replica's finger width sets the spread of the gate level as much as its current density does. The mixer device and the replica have the same finger width and count, and the schematics write both one line per finger.

The choice is four fingers of 0.95 um at L = 0.15 um (3.8 um a device), with 30 source units of 5 um by 4 um against 4 reference units. The replica then carries 74 uA, 19.5 uA per um of width. Every mixer device is drawn with an even finger count, because the quad generator splits each device in two halves placed ABCD DCBA.

The table gives a selection of the 49 candidates of the study. Each deviation is the replica level against the candidate's own level at tt, 27 C and 1.2 V. The row figure adds the 0.1 % tolerance on the stored nominal to the magnitude and is held to 15 %. Its worst is taken over tt, ss and ff at -40 C, 27 C and 125 C and 1.1 V, 1.2 V and 1.3 V, and lies at ff, 125 C and 1.1 V for every candidate. The gain cost is the change in polyphase gain at 1.8 GHz against the 5 um device of the first sizing (6.60 fF a device, 1.1 dB for each 10 fF a phase).

.. list-table::
   :header-rows: 1

   * - Fingers
     - Source units
     - Replica (uA/um)
     - Gate level (V)
     - ff 125 C 1.1 V (%)
     - sf 125 C 1.1 V (%)
     - fs -40 C 1.1 V (%)
     - Row figure, worst (%)
     - Supply, worst (uA)
     - Cgg a device (fF)
     - Gain cost (dB)
   * - 1 x 5 um
     - 36
     - 17.8
     - 0.7073
     - -10.33
     - -11.19
     - +10.87
     - 10.43
     - 100.4
     - 6.59
     - 0.00
   * - 2 x 2.5 um
     - 36
     - 17.8
     - 0.7134
     - -14.52
     - -12.74
     - +11.84
     - 14.62
     - 100.5
     - 6.57
     - -0.01
   * - 4 x 1.25 um
     - 36
     - 17.8
     - 0.7286
     - -14.08
     - -13.28
     - +12.60
     - 14.18
     - 100.4
     - 6.40
     - -0.04
   * - 2 x 3 um
     - 43
     - 17.7
     - 0.7110
     - -14.40
     - -12.67
     - +11.73
     - 14.50
     - 118.1
     - 7.92
     - +0.29
   * - 2 x 4 um
     - 44
     - 13.6
     - 0.6893
     - -12.66
     - -12.64
     - +11.90
     - 12.76
     - 120.6
     - 10.45
     - +0.85
   * - 2 x 4.5 um
     - 44
     - 12.1
     - 0.6812
     - -11.98
     - -12.68
     - +12.00
     - 12.08
     - 120.6
     - 11.70
     - +1.12
   * - 4 x 0.7 um
     - 23
     - 20.3
     - 0.7509
     - -12.93
     - -14.13
     - +13.58
     - 13.03
     - 67.7
     - 3.50
     - -0.68
   * - 4 x 0.95 um
     - 28
     - 18.2
     - 0.7401
     - -13.10
     - -13.59
     - +13.01
     - 13.20
     - 80.3
     - 4.80
     - -0.40
   * - **4 x 0.95 um**
     - **30**
     - **19.5**
     - **0.7454**
     - **-12.91**
     - **-13.35**
     - **+12.79**
     - **13.01**
     - **85.3**
     - **4.81**
     - **-0.39**
   * - 4 x 0.95 um
     - 34
     - 22.1
     - 0.7555
     - -12.57
     - -12.93
     - +12.38
     - 12.67
     - 95.3
     - 4.83
     - -0.39

The table was made by ``tclsh benches/finger_study.tcl``, which writes one schematic cell holding every candidate, runs ``signoff sim`` at each condition on the kit's combined model library (one thread, seed 1) and writes the full table to ``build/study/table.md``. The gate capacitance is the imaginary part of the gate current at 1 GHz with drain and source at 0 V and the gate at the candidate's own level.

Fingers from 1.25 um to 3 um all land near 14 % to 15 %, close to the row. The deviation falls for wider fingers, but a device with an even count of fingers of 4 um or more costs 0.85 dB of gain or more and, at 15 uA/um, draws more than 110 uA. Narrow fingers in the 0.42 um to 1 um bin hold ff and 125 C better at a smaller device. Among them, 0.95 um with 30 source units keeps two points of margin on the row, stays within the 15 uA/um to 20 uA/um of the plan, and lowers the gate load by 1.8 fF a device, which gains 0.4 dB. Its weak condition is sf at 125 C and 1.1 V (-13.35 %), which is outside the specification's corners and is left to the crossing study. The smaller device also has a lower channel conductance (0.53 mS at 0 V drain to source against 0.57 mS for two 2.5 um fingers at 36 units). Its effect on mixer conversion and the mixer's own mismatch were not studied.

The sizing input carries the choice as ``mixer_finger_width_um``, ``mixer_fingers`` and ``bias_source_units``, with the gate capacitance of 1.266 fF/um at the gate level of 0.7454 V.

Bias rows on the schematic
--------------------------

``signoff run signoff/lo_tile.toml`` judges the two bias rows on the tile schematic at five corners, three temperatures and three supplies, 45 runs of ``benches/bias.sp`` each.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - At
   * - supply_current
     - at most 150 uA
     - 85.3 uA
     - ff, 125 C, 1.3 V
   * - gate_bias
     - at most 15 %
     - 13.01 %
     - ff, 125 C, 1.1 V

The stored nominal gate level is 0.745421 V, the schematic's level at tt, 27 C and 1.2 V from ``signoff sim signoff/lo_tile.toml bias --corner tt --at temp=27 --at vdd=1.2``. The extracted tile will reset it.

LO rows on the schematic
------------------------

``signoff run signoff/lo_tile.toml`` judges the four LO rows on the tile schematic with ``benches/ac.sp``, plain at five corners and three temperatures (15 runs a row) and as ``*_mismatch`` over 40 fixed-seed samples at tt and three temperatures (120 runs a row). The whole run, with DRC, LVS and extraction of the role cells and both faults, took 46 s on 8 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - At
   * - image_ratio
     - at most -30 dBc
     - -48.90 dBc
     - ss_fast_passives, -40 C
   * - phase_error
     - at most 3 degrees
     - 0.411 degrees
     - ss_fast_passives, -40 C
   * - amplitude_imbalance
     - at most 1 dB
     - 0.0000 dB
     - every condition
   * - gain
     - at least -15 dB
     - -8.49 dB
     - ss_fast_passives, -40 C
   * - image_ratio_mismatch
     - at most -30 dBc
     - -47.39 dBc
     - tt, 125 C, sample 34
   * - phase_error_mismatch
     - at most 3 degrees
     - 0.488 degrees
     - tt, 125 C, sample 34
   * - amplitude_imbalance_mismatch
     - at most 1 dB
     - 0.0104 dB
     - tt, -40 C, sample 40
   * - gain_mismatch
     - at least -15 dB
     - -8.35 dB
     - tt, -40 C, sample 40

The schematic's role subcircuits hold the MIM units alone, which the sizing makes smaller by the wiring that each capacitor cell adds across its branches, so the schematic's poles lie 4.3 % to 5.5 % above the plan's and its worst image ratio falls at the low-RC corner. The extracted role cells put the poles back in place (section Study of the extracted role cells).

At tt and 27 C the bench reads -8.32 dB of gain and -62.03 dBc of image ratio at 1.8 GHz, against -7.91 dB and -62.03 dBc from the sizing script's closed form of the same elements, the wiring, routes and series resistance left out (``signoff sim signoff/lo_tile.toml ac --corner tt --at temp=27``, tests ``ac-form-1`` and ``ac-form-2``). With the Q gate probes swapped the image ratio turns positive (``ac-sense-1``).

The resistor fault lengthens both units of branch A of ``pp_stage4_res`` to the sizing script's fault length of 15.13 um, 57 % more resistance, in layout and subcircuit. The same run reads -24.24 dBc at ff_slow_passives and 125 C with it, and every one of the 15 runs is outside the row.

Passive role cells
------------------

Each passive of the tile is a role cell, drawn from ``lib/params.tcl`` and signed off for DRC, LVS and extraction in ``signoff/lo_tile.toml`` with capacitance-only extraction. The two mixer quads are role cells too, mixer_i and mixer_q, each four devices of four 0.95 um fingers of 0.15 um length with a B track beside every gate track.

.. list-table::
   :header-rows: 1

   * - Role
     - Value a group
     - Units a group
   * - pp_stage1_res to pp_stage4_res
     - 149.8, 299.6, 599.2, 1198.4 ohm
     - 16, 8, 4, 2 parallel units of 1.41 um by 9.2 um
   * - pp_stage1_cap to pp_stage4_cap
     - 1431.1, 474.4, 156.8, 50.0 fF
     - 2 units of 18.765, 10.74, 6.11, 3.385 um
   * - coupling_cap
     - 15 pF
     - 10 units of 27.235 um
   * - baseband_cap
     - 5 pF
     - 4 units of 24.85 um
   * - isolation_res
     - 500 kohm
     - 16 series units of 1.41 um by 134.48 um
   * - feed_res
     - 1 Mohm
     - 32 series units of 1.41 um by 134.48 um
   * - bypass_cap
     - 40 pF
     - 24 units of 28.72 um
   * - decoupling_cap
     - 2 pF
     - 2 units of 22.21 um

The feed resistor, the isolation resistors and the bypass capacitor take the values of the plan's schematic noise study, and the Noise study of the bias node confirms them with the 15 pF coupling capacitors.

The MIM values a group are the branch capacitance less the wiring that the paired tracks put across each branch, 83.4 fF, 34.7 fF, 14.4 fF and 7.6 fF from the first stage to the last (``lib/sizing_wiring.txt``). The capacitor roles' wiring options are listed in ``wiring`` in ``layout/roles.tcl`` and explained in section Role cells within the budget. With tracks of the via's width the first extracted lo_path lost 4.8 dB of gain to the coupling capacitors' tracks and spines and 2.7 dB to the first stage's, whose resistance was tens of ohms against reactances of 8.8 ohm and 61 ohm at 1.8 GHz (section Study of the extracted lo_path).

LO path layout
--------------

``layout/lo_path.tcl`` (``make tile``) draws lo_path from the role cells and routes alone. It reads every cell's bounding box and port labels from its built .mag, places the cell from them and routes to the labels, so a cell resized by the sizing script or by a fault's patch is placed and wired again. lo_path passes DRC, LVS and extraction with resistance in ``signoff run signoff/lo_tile.toml``, and the layout rule check in ``make check``. It measures 1028.9 um by 329.0 um. The isolation resistors, 186 um tall, set the height.

.. list-table::
   :header-rows: 1

   * - Instance
     - Role cell
     - Orientation
     - Place
   * - coupling
     - coupling_cap
     - mirrored in x
     - left edge, lo_p and lo_n leaving left
   * - isolation_res
     - isolation_res
     - as drawn
     - under the coupling capacitors, vbias leaving at the bottom edge
   * - stage1_cap to stage4_cap
     - pp_stage1_cap to pp_stage4_cap
     - turned by 180 degrees
     - in a row, inputs on the left, outputs on the right
   * - stage1_res to stage4_res
     - pp_stage1_res to pp_stage4_res
     - as drawn
     - above their capacitors, right edges aligned
   * - mixer_q, mixer_i
     - mixer_q, mixer_i
     - mirrored in x, turned by 180 degrees
     - right of the last crossing, below and above the last stage's output band
   * - baseband
     - baseband_cap
     - as drawn
     - right of the mixers' columns, under the quads

The capacitor cells are turned so that the channel of their tracks lies near the resistor cell above, which shortens the columns of each crossing. Between two stages the four phase nets meet in a crossing of one metal3 column a net, each between two columns of B. Every port's track runs on in metal2 across the whole crossing with the cell's B tracks beside it, so every net takes the same length and crosses the same columns, and each capacitor group's input lands on the next phase's column, which makes the rotation. A cell whose band of ports would overlap the band of the cell before it in the same crossing moves up until the bands clear. The quads face the last crossing with their gate tracks next to the last stage's output band, Q below it and I above it, so their gate routes are mirror images. The gate nets are labelled on these routes beside the quads.

Three choices lower the routes' resistance where the current is large. The signal columns of the crossings before the first and second stages are 2 um and 1 um wide, the isolation resistors join the lines in a crossing of their own beside the coupling capacitors so that the first crossing's columns stop at the coupling capacitors, and a stub that runs more than 20 um outside its cell widens to what its B tracks leave free. The mixers' drains and sources run right to one metal3 column a net. rf_p and rf_n leave the right edge on metal4, and the four baseband columns pass the baseband capacitors' ports on their way to the bottom edge. An outer p+ ring on vss closes around all, and metal1 straps tie every cell's ring to the ring above it or to the outer ring.

Study of the extracted role cells
---------------------------------

The plan budgets the margin of the LO rows step by step. With the role cells' extracted netlists in place of their subcircuits under the tile schematic, the worst over the five corners and three temperatures must stay at or below -45 dBc of image ratio and 1 degree of phase error, and at or above -13 dB of gain. The study measures this step before lo_path is drawn, and separates what the cells' couplings between nets cost from what their wiring to ground costs (review R20 and R21). The figures of this section are those of the role cells before the per-node budget, and section Role cells within the budget gives the current ones.

Method
~~~~~~

``tclsh benches/role_study.tcl``, run from the project root after ``make roles`` and ``make tile``, checks that every built role cell was drawn with the units of ``lib/params.tcl``, each mixer quad with ``mixer_finger_width``, ``mixer_length`` and ``mixer_fingers``, and runs ``signoff extract signoff/lo_tile.toml`` on every role cell of that configuration's library and on lo_path in one call. It then runs the ac bench in three passes on the role cells and in the lo_path pass (section The lo_path pass). Each pass writes a configuration of its own with the role cells of ``signoff/lo_tile.toml``, the tile schematics from ``cells/`` and the ac bench alone, and runs it at the specification's corners and temperatures.

.. code-block:: none

   signoff sim build/study/roles/PASS/study.toml ac --samples 0 -j 4 --out build/study/roles/PASS/runs

.. list-table::
   :header-rows: 1

   * - Pass
     - Subcircuits of the role cells
   * - schematic
     - the generators' subcircuits in ``build/spice``
   * - extracted
     - copies of the extracted netlists in ``build/study/roles/extracted/cells``
   * - extracted_ground
     - the same netlists without any capacitor between two nets other than B, so that only the wiring to B stays

The script reads the four figures of each condition from the run's ``post.log`` and checks them against signoff's line for that condition, which rounds to five digits. It does not read signoff's exit status, which is 1 whenever a row is missed. A condition without all four figures, a garbled value, a role cell built from other parameters and a missing extracted netlist stop the script. The three passes on the role cells take about 16 s. The run prints seven tables and writes them to ``build/study/roles/table.md``: the passes, the wiring, the branch wiring, the couplings, and the node table, the capacitor ports' resistance and the budget of section Study of the extracted lo_path. The tests ``role_study-cells-1`` and ``role_study-path-12`` extract into the test scratch folder and leave ``build/extracted`` to the study and to sign-off.

The wiring table gives, for each polyphase node, the capacitance to B of every role cell port that lands on it through the instance lines of ``cells/lo_path.spice``, where B lands on vss. It leaves out couplings to other nets, routes and the quads' gate tracks. The branch table gives, for each stage, the coupling between the two plates of one group of ``pp_stageK_cap``, averaged over the four groups, which lies across the branch capacitor and adds to it. With ``-wiring PATH`` the script also writes both tables in the form that ``lib/sizing.tcl`` reads, one line ``wiring_NODE_ff VALUE`` a node and one line ``branch_stageK_ff VALUE`` a stage, in fF to 0.1 fF, after comment lines that name the command and each polyphase stage's units as ``lib/params.tcl`` gives them. At 0.1 fF a sizing whose unit sides move by one grid step writes the same file, so sizing, building and studying again settle on one pair of files. The committed ``lib/sizing_wiring.txt`` is such a pair with the committed ``lib/params.tcl`` (test ``role_study-wiring-3``).

The coupling check reads the extracted netlist of each polyphase role cell and fails on every coupling between two phase nets above 1 % of the stage's branch capacitance, ``stageK_capacitor_value``. A port's net belongs to the port's group, and an inner net to the group of the ports it reaches through the cell's devices without passing B. Two nets are different phase nets when their groups differ and they land on different tile nets. P_A and P_B of pp_stage1_res both land on line_p and so are one net. A coupling between the two nets of one group lies across that group's own branch and is listed apart. Capacitors between the same two nets are added first, and a wiring net that reaches no port stops the check, because a coupling through it would go unseen. The test ``role_study-cells-1`` runs the check in CI on the eight polyphase cells as built.

Before the arrays were redrawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of ``tclsh benches/role_study.tcl`` took the role cells of the first sizing, 5 pF coupling capacitors and full impedance, with the resistor arrays' four group tracks side by side. Each cell gives the worst value and where it falls.

.. list-table::
   :header-rows: 1

   * - Pass
     - Image ratio (dBc)
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
   * - budget
     - at most -45
     - at most 1
     - none
     - at least -13
   * - schematic
     - -50.2734 (ff_slow_passives, 125 C)
     - 0.3501 (ff_slow_passives, 125 C)
     - 0.0041 (ff_slow_passives, 125 C)
     - -9.0541 (ss_fast_passives, -40 C)
   * - extracted
     - -32.1626 (ff_slow_passives, 125 C)
     - 2.7882 (ff_slow_passives, 125 C)
     - 0.1608 (ss_fast_passives, -40 C)
     - -15.2770 (tt, 125 C)
   * - extracted_ground
     - -47.2266 (ff_slow_passives, 125 C)
     - 0.4985 (ff_slow_passives, 125 C)
     - 0.0262 (ss_fast_passives, -40 C)
     - -13.7604 (ff, 125 C)

The extracted role cells missed all three items of the budget. Without their couplings between nets they met the image ratio and the phase error and still missed the gain, so the couplings cost the image ratio and the phase, and the wiring to ground cost the gain. The coupling check failed on 32 couplings in six cells, the largest 10.03 fF between N_C and N_D of pp_stage1_res against a bound of 7.57 fF, and every resistor cell failed because its tracks of neighbouring groups ran side by side along the row. The wiring to vss was 170.5 fF and 176.7 fF on the lines, 73.2 fF to 78.4 fF on the stage 1 outputs and 13.2 fF to 13.9 fF on the gates.

Attempts
~~~~~~~~

Each row below adds one change to the row above, and each is a run of ``tclsh benches/role_study.tcl`` on the role cells then built. The figures are the worst of the extracted pass.

.. list-table::
   :header-rows: 1

   * - Change
     - Image ratio (dBc)
     - Phase error (deg)
     - Gain (dB)
   * - first arrays and sizing
     - -32.16 (ff_slow_passives, 125 C)
     - 2.788 (ff_slow_passives, 125 C)
     - -15.28 (tt, 125 C)
   * - B tracks and strips in both arrays, the first sizing
     - -43.71 (ff_slow_passives, 125 C)
     - 0.679 (ff_slow_passives, 125 C)
     - -15.87 (tt, 125 C)
   * - impedance divisor 2, with the wiring of the row above
     - -46.46 (ff_slow_passives, 125 C)
     - 0.544 (ff_slow_passives, 125 C)
     - -14.43 (ff, 125 C)
   * - coupling capacitors of 10 pF
     - -46.46 (ff_slow_passives, 125 C)
     - 0.544 (ff_slow_passives, 125 C)
     - -12.84 (ff, 125 C)
   * - branch wiring in the sizing, least-width strips, settled wiring file
     - -50.99 (ff_slow_passives, 125 C)
     - 0.322 (ff_slow_passives, 125 C)
     - -12.72 (tt, 125 C)

The B tracks and strips moved the image ratio by 11.5 dB and the phase error below the budget, and cost 0.6 dB of gain in wiring to B. Halving the impedance gained 1.4 dB. The coupling capacitors lose more gain at the lower impedance, and doubling them gained 1.6 dB. The last row gained 4.5 dB of image ratio. A run with the branch wiring alone read -51.04 dBc, so the gain comes from counting the wiring between the capacitor plates, 4.3 % to 5.5 % of each branch, which had moved every pole down and the image ratio at the high-RC corner up.

Design with the first wide tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run of ``tclsh benches/role_study.tcl`` on the role cells of ``lib/params.tcl`` at commit 8991d86, the same run as the Results of the extracted lo_path, meets the budget in image ratio and phase error and misses the gain by 0.07 dB. The role cells met it at -12.72 dB before the coupling capacitors and the first two stages' capacitors took wide tracks for lo_path (section Study of the extracted lo_path).

.. list-table::
   :header-rows: 1

   * - Pass
     - Image ratio (dBc)
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
   * - budget
     - at most -45
     - at most 1
     - none
     - at least -13
   * - schematic
     - -48.7489 (ss_fast_passives, -40 C)
     - 0.4185 (ss_fast_passives, -40 C)
     - 0.0000 (tt, -40 C)
     - -8.4958 (ss_fast_passives, -40 C)
   * - extracted
     - -51.0004 (ff_slow_passives, 125 C)
     - 0.3217 (ff_slow_passives, 125 C)
     - 0.0064 (ff, -40 C)
     - -13.0735 (ff, 125 C)
   * - extracted_ground
     - -48.1210 (ss_fast_passives, -40 C)
     - 0.4491 (ss_fast_passives, -40 C)
     - 0.0057 (ff, 125 C)
     - -12.7126 (ff, 125 C)

The image ratio keeps 6.0 dB of margin and the phase error 0.68 degrees. The couplings left between nets cost 0.36 dB of gain. The ground pass reads a higher image ratio than the extracted pass because it also drops the wiring between the capacitor plates, which the sizing counts, so its poles lie above the plan's as the schematic's do.

The next table gives the wiring to vss of each polyphase node in fF, summed over the role cells.

.. list-table::
   :header-rows: 1

   * - Nodes
     - ip
     - qp
     - in
     - qn
   * - s1
     - 178.9
     - 177.1
     - 176.8
     - 177.2
   * - s2
     - 95.9
     - 95.2
     - 95.1
     - 95.3
   * - s3
     - 56.4
     - 56.0
     - 55.9
     - 56.0
   * - gate
     - 21.4
     - 21.2
     - 21.2
     - 21.2

The input lines carry 397.8 fF (line_p) and 398.7 fF (line_n), of which the 10 pF coupling capacitor cell gives 128.0 fF and 131.3 fF. The resistor cells give 27 % to 45 % of a node's wiring and the capacitor cells the rest. Within a stage the four phases differ by at most 1.2 %.

.. list-table::
   :header-rows: 1

   * - Stage
     - Wiring across a branch capacitor (fF)
     - Share of the branch
   * - 1
     - 64.7
     - 4.5 %
   * - 2
     - 22.3
     - 4.6 %
   * - 3
     - 7.7
     - 4.7 %
   * - 4
     - 3.0
     - 5.5 %

The last table gives the largest coupling of each role cell that lands on a polyphase node. Every polyphase cell is within its bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - Between phase nets
     - fF
     - Bound (fF)
   * - coupling_cap
     - N_N (lo_n) to N_P (lo_p)
     - 12.787
     - none
   * - isolation_res
     - two inner nets of one chain
     - 0.303
     - none
   * - pp_stage1_res
     - N_C (s1_in) to N_D (s1_qn)
     - 2.516
     - 14.493
   * - pp_stage1_cap
     - N_B (line_n) to N_D (line_p)
     - 4.080
     - 14.493
   * - pp_stage2_res
     - N_C (s2_in) to N_D (s2_qn)
     - 1.258
     - 4.866
   * - pp_stage2_cap
     - N_B (s1_in) to N_C (s1_qn)
     - 1.464
     - 4.866
   * - pp_stage3_res
     - N_C (s3_in) to N_D (s3_qn)
     - 0.629
     - 1.633
   * - pp_stage3_cap
     - N_B (s2_in) to N_C (s2_qn)
     - 0.310
     - 1.633
   * - pp_stage4_res
     - N_C (gate_in) to N_D (gate_qn)
     - 0.315
     - 0.545
   * - pp_stage4_cap
     - N_B (s3_in) to N_C (s3_qn)
     - 0.304
     - 0.545

The couplings left in the resistor cells come mostly from the crossings of each unit's metal1 with the other groups' tracks, which every two groups share nearly alike. In pp_stage1_res the pairs of neighbouring groups in the order carry 2.3 fF to 2.5 fF and the others 1.6 fF. In the capacitor cells of the least track width every two groups carry nearly the same coupling, 0.28 fF to 0.31 fF in pp_stage4_cap. The wide tracks of the coupling capacitors and of pp_stage1_cap and pp_stage2_cap couple more over their thinner B tracks, 12.8 fF between lo_n and lo_p and 1.5 fF between two phases of pp_stage2_cap.

Study of the extracted lo_path
------------------------------

The plan's budget for the extracted lo_path under the schematic bias is -40 dBc of image ratio, 1.5 degrees of phase error and -14 dB of gain at the worst of the five corners and three temperatures. The figures of this section, its attempts and the per-node budget are those of the first role cells, before section Role cells within the budget redrew the capacitor cells and the quads, and that section gives the current ones. With the first cells lo_path met the image ratio and the phase error and missed the gain by 4 dB. The causes are the wire resistance of the capacitor cells and of the routes, which the role cells' study with capacitance only did not see, and the routes' capacitance on the last two stages' nodes, several times the 5 fF to 20 fF a node that the sizing then allowed for routes.

Method
~~~~~~

The lo_path pass of the role study puts the extracted lo_path in place of ``cells/lo_path.spice`` under the tile schematic, with ``cells/lo_tile.spice`` and ``cells/lo_bias.spice`` as they are, and runs the ac bench over the five corners and three temperatures and over the 40 mismatch samples at tt at each temperature. The study stops before any pass when ``build/mag/lo_path.mag`` is missing, with a message that names ``make tile``.

Signoff extracts lo_path with ``parasitics = "rc"`` to ``build/extracted/lo_path.spice``, one flat subcircuit with the ports in the order of ``cells/lo_path.spice`` and the nets named as there. Each net is split into pieces joined by resistors, and every piece but one is named NET__ followed by a suffix. The script deletes the old netlist before the extraction, and stops on a netlist that holds no resistor or whose ports differ from the schematic's.

Signoff takes lo_path from the ``.include`` in ``lo_tile.spice``, read from that file's own folder, and not from lo_path's ``[[cell]]``. The pass therefore copies the files of ``cells/`` to ``build/study/roles/lo_path/cells`` and writes the extracted netlist there as ``lo_path.spice``. Every condition's run netlist must hold as many resistors in lo_path as the extracted netlist, so that a run on the schematic lo_path cannot pass unseen. The pass runs the configuration twice.

.. code-block:: none

   signoff sim build/study/roles/lo_path/study.toml ac --samples 0 -j 4 --out build/study/roles/lo_path/runs
   signoff sim build/study/roles/lo_path/study.toml ac --corner tt --samples 40 -j 4 --out build/study/roles/lo_path/samples

The first run is read as the role cells' passes are and gives the row lo_path of the pass table. The second also runs the three plain conditions at tt, which the script leaves to the first. For each temperature signoff prints one mismatch line with the least and the greatest of each figure over its samples, and names a sample ``tt temp=T sample N``. The script reads the four figures of every sample from its run's ``post.log``, and the least and the greatest over each temperature's logs must be those of signoff's line. A missing mismatch line, a count of sample runs other than 40, a sample without all four figures and a garbled value stop the script. The worst sample of each figure gives the row lo_path_mismatch. The role cells' rows keep their own budget, and the verdict of every row is taken against its own pass's budget.

The coupling check on lo_path folds every piece NET__* into NET and adds the capacitors between the same two nets. It then compares each pair of different phase nets, the polyphase nodes that ``polyphase_nodes`` of ``lib/sizing.tcl`` names from line_p and line_n to gate_qn, against 1 % of the last stage's branch capacitance, ``stageN_capacitor_value`` with N the stage count. A pair that a resistor or a capacitor branch joins is left out, because a coupling between the two ends of a branch lies across it and adds to it, as in the role cells' check. A phase net without any capacitor stops the check, because its couplings would go unseen. The coupling table gains a row lo_path with the largest pair, and after the tables the script lists every pair above the bound and exits with status 1. Tests ``role_study-path-1`` to ``role_study-path-11`` and ``role_study-samples-1`` to ``role_study-samples-6`` hold the check and the reading of the samples to small cases.

The node table measures every node of the extracted lo_path: lo_p and lo_n, the two lines, each stage's four outputs and the four gates. The netlist reading and the measurements are in ``benches/path_netlist.tcl``, which the study sources. Magic lumps a net's capacitance to vss on a few of its pieces, so no capacitor can be told to lie in a cell or on a route. The cells' share of a node's ground capacitance is therefore the role cells' own, summed over the ports that land on the node, as in the wiring table, and the routes' share is the rest of the net's capacitance to vss in lo_path. Resistors are real pieces of the layout, and the script places each piece by its position in Magic's resistance network, ``cells/lo_path/rc/flat.res.ext`` in the logs of the study's extraction, against the boxes of the cells placed in ``build/mag/lo_path.mag``. A resistor lies in a cell when both its pieces lie in that cell's box. A net's own piece, named without a suffix, lies at its label on the routes. Tests ``nodes-place-1`` to ``nodes-place-5`` place pieces in a small case and fail a piece without a position, a garbled position and an arrayed cell.

Each node has three resistances. The routes' share is the effective resistance between the devices upstream and downstream, each side's terminals joined into one node, with every resistor inside a placed cell shorted. A device is upstream when its other end lies on a node nearer lo and downstream when it lies nearer the gates, a mixer gate is downstream, and lo's port piece is upstream of lo. A net that touches no device on one side stops the study (``nodes-series-4``, ``nodes-series-8``). The resistance between devices is the same measure with nothing shorted, the figure of review R23. The cells' share is the sum over the capacitor cells' ports on the node of the real part of each port's impedance at 1.8 GHz, with every other net grounded, from an extraction of the capacitor cells that lo_path places with ``parasitics = "rc"`` in a configuration of the study's own, ``build/study/roles/rc/study.toml``. This weights each unit by its current, where joining a spine's terminals would read the resistance of its first segment (review R29). Each unit's capacitance comes from its extracted W and L with the kit's MIM model. The resistance is found by eliminating the network's inner nodes one at a time, the node with the fewest neighbours first. Tests ``nodes-series-1`` to ``nodes-series-3``, ``nodes-series-6`` and ``nodes-series-7`` hold the effective resistance to hand figures within 0.1 %, and ``nodes-spine-1`` to ``nodes-spine-3`` hold a spine of one unit and of six units to r (N + 1)(2N + 1) / (6N) within 1 %, with the spine fed at its middle reading 0.528 ohm against 2.528 ohm at one end.

Magic's resistance extraction joins the bottom-plate terminals of the MIM units to the plate's pieces in an order that changes between runs. The bottom plate's port resistance therefore moves between extractions of the same cell, 2.95 ohm and 2.78 ohm on lo_n's plate of the coupling capacitors in two runs of this study. The top plates and the extracted lo_path gave the same figures in every run.

The node table is judged against the per-node budget in ``lib/path_budget.txt`` (section Per-node budget). For each group of nodes the greatest net's figure is compared with the budget, and an entry's cost is its excess over the budget times its sensitivity. A figure within its budget costs nothing and earns nothing. The study prints the sum of the costs and exits with status 1 when it exceeds the budget's reserve of 0.3 dB, the margin between the budget point and the plan's -14 dB. Tests ``nodes-cost-1`` to ``nodes-cost-6`` hold the sum to cases with unequal excesses in both orders, a sum 0.0001 dB over and under the reserve, and budgets that lack an entry or a sensitivity. The study also writes ``build/study/roles/nodes.txt``, each node's capacitance and routes' resistance in the form that ``tclsh lib/sizing.tcl -report`` reads.

The option ``-scale GROUP[.SHARE]:KIND:FACTOR``, given once or more, runs the lo_path pass alone on the extracted lo_path with the named parasitics multiplied. The groups are lo, lines, s1, s2, s3, gates and all, the shares cells and routes, and the kinds c and r. A resistor's factor is its group's and share's. Without a share every resistor of the group's nets scales, the resistor cells' and the quads' tracks too. A factor of 0 joins a resistor's two pieces into one. Every capacitor from a node to vss takes the factor that moves the node's total by its two shares as given, since the lumped capacitors belong to neither share. ``coupling:value:FACTOR`` scales the coupling capacitors' units. The run writes its netlist to ``build/study/roles/scaled/NAME`` (``-name``, default scaled), runs every condition or the one given by ``-corner`` and ``-temp``, and prints the pass table, the node table of the scaled netlist and its costs. ``-reuse``, with or without ``-scale``, takes the study's last extractions, which must exist and be newer than every layout (``nodes-reuse-1``, ``nodes-reuse-2``). Tests ``nodes-scale-1`` to ``nodes-scale-4`` refuse an unknown group, share or kind and a negative factor, ``nodes-scale-5`` to ``nodes-scale-8`` hold the factors and the scaled netlist to small cases, and ``role_study-scale-1`` runs lo_path as extracted and with every factor at 1 at ff_slow_passives and 125 C and finds the same gain to the fourth decimal.

Results
~~~~~~~

The run of ``tclsh benches/role_study.tcl`` on the design at commit 8991d86 took 7 min 22 s on 8 cores, with a CI run on the same cores, and gave the rows below. Each figure gives the condition or sample where it falls.

.. list-table::
   :header-rows: 1

   * - Pass
     - Image ratio (dBc)
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
   * - budget
     - at most -40
     - at most 1.5
     - none
     - at least -14
   * - schematic
     - -48.75 (ss_fast_passives, -40 C)
     - 0.419 (ss_fast_passives, -40 C)
     - 0.0000 (tt, -40 C)
     - -8.50 (ss_fast_passives, -40 C)
   * - extracted role cells
     - -51.00 (ff_slow_passives, 125 C)
     - 0.322 (ff_slow_passives, 125 C)
     - 0.0064 (ff, -40 C)
     - -13.07 (ff, 125 C)
   * - lo_path, worst condition
     - -43.71 (ss_fast_passives, -40 C)
     - 0.736 (ss_fast_passives, -40 C)
     - 0.0495 (ff_slow_passives, 125 C)
     - -17.96 (ff_slow_passives, 125 C)
   * - lo_path, worst of 40 samples at tt
     - -44.21 (-40 C, sample 26)
     - 0.611 (27 C, sample 26)
     - 0.0547 (-40 C, sample 26)
     - -17.95 (125 C, sample 21)

The image ratio keeps 3.7 dB of margin and the phase error 0.76 degrees. The gain misses the budget by 3.96 dB and the specification's -15 dB row by 2.96 dB, which ``lepus:budget:lo_path_gain`` on ``signoff/pending`` carries. The extracted role cells now miss their own step's -13 dB by 0.07 dB, because the wide capacitor tracks add capacitance that their capacitance-only extraction sees, while the resistance that the tracks remove shows only in lo_path.

Node table
~~~~~~~~~~

The run of ``tclsh benches/role_study.tcl`` on the design at commit 8991d86 gave the node table below, each group's greatest net. Capacitance is in fF to vss and resistance in ohm. The study's own table lists every net and every capacitor port's resistance.

.. list-table::
   :header-rows: 1

   * - Node
     - C cells
     - C routes
     - R cells
     - R routes
     - R between devices
   * - lo_p, lo_n
     - 210.6
     - 2.2
     - 2.95
     - 2.15
     - 2.65
   * - line_p, line_n
     - 398.7
     - 118.3
     - 14.82
     - 3.69
     - 5.80
   * - s1
     - 178.8
     - 42.2
     - 15.72
     - 12.36
     - 12.62
   * - s2
     - 95.9
     - 31.9
     - 30.07
     - 18.27
     - 20.33
   * - s3
     - 56.4
     - 28.2
     - 39.17
     - 20.97
     - 22.23
   * - gates
     - 21.4
     - 20.2
     - 17.94
     - 14.33
     - 70.20

The routes' capacitance matches the earlier one-off sums of 118 fF, 42 fF, 32 fF, 28 fF and 20 fF, and the resistance between devices matches review R23's 2.2 ohm, 5.1 ohm and 11.0 ohm on lo, the lines and s1 within the spread between nets. On the gates the resistance between devices includes the quads' gate poly, about 55 ohm, which lies in series with 9.6 fF of gate, a time constant of about 0.5 ps against the 556 ps period at 1.8 GHz. The capacitor ports' resistance spreads from group A to group D by 2.6 ohm in pp_stage1_cap, 3.2 ohm in pp_stage2_cap, 7.6 ohm in pp_stage3_cap and 6.8 ohm in pp_stage4_cap. Review R29 found such spreads worth about 0.1 dB of image ratio, and the image ratio of the extracted lo_path judges them.

Per-node budget
~~~~~~~~~~~~~~~

``tclsh benches/path_budget.tcl`` writes ``lib/path_budget.txt`` from the extracted lo_path with the scaling option. It runs one point at every condition and then each of the twenty entries of the budget with its share grown by 1.2 at ff_slow_passives and 125 C, the worst condition for gain, eight runs at a time, in 1.5 min on 8 cores. The budget is the point's node table, and each sensitivity is the gain lost per fF or per ohm of the entry's growth. An entry that has no figure at the point stops the script, and one whose growth raises the gain is written with a sensitivity of 0 and a comment line that says so (``nodes-sensitivity-1`` to ``nodes-sensitivity-3``).

The point started from the plan's table, with the routes at 0.3 of today's capacitance and resistance, half the capacitor cells' resistance on lo, the lines, s1 and s2, the cells' capacitance on s3 and the gates at 0.7, and 15 pF coupling capacitors, whose larger bottom plates put half as much again on lo and 64 fF more on each line. It read -13.94 dB at the worst condition, the figure of the second simulation of review R24. Four candidates at ff_slow_passives and 125 C then sought the 0.3 dB of reserve.

.. list-table::
   :header-rows: 1

   * - Change from the plan's point
     - Gain (dB)
   * - none
     - -13.94
   * - every route at 0.2 in place of 0.3
     - -13.54
   * - the cells' capacitance on s3 and the gates at 0.6 in place of 0.7
     - -13.69
   * - the cells' resistance on lo, the lines, s1 and s2 at 0.4 in place of 0.5
     - -13.88
   * - the routes' capacitance on s3 and the gates halved again
     - -13.67

The budget takes the last, because the plan already expects the gates to need almost no route of their own, and the cells' capacitance at 0.6 asks more of the capacitor cells than the next issue's 30 %. The point reads -13.67 dB at ff_slow_passives and 125 C, its worst condition, 0.03 dB better than the -13.7 dB that the plan's -14 dB and the reserve ask. Its command is recorded in the budget file's comment lines. The committed file comes from ``tclsh benches/path_budget.tcl -reuse`` on the extractions of the study's run above, and the table below from ``tclsh benches/role_study.tcl -reuse`` on the same extractions, which took 5 min 41 s, so that both read one extraction of the capacitor cells.

.. list-table::
   :header-rows: 1

   * - Entry
     - Today
     - Budget
     - Sensitivity (dB per unit)
     - Cost (dB)
   * - lo, cells' capacitance
     - 210.58 fF
     - 315.87 fF
     - 0.0000
     - 0.000
   * - lo, routes' capacitance
     - 2.15 fF
     - 0.65 fF
     - 0.0000
     - 0.000
   * - lines, cells' capacitance
     - 398.68 fF
     - 462.47 fF
     - 0.0005
     - 0.000
   * - lines, routes' capacitance
     - 118.34 fF
     - 35.50 fF
     - 0.0005
     - 0.039
   * - s1, cells' capacitance
     - 178.83 fF
     - 178.83 fF
     - 0.0036
     - 0.000
   * - s1, routes' capacitance
     - 42.19 fF
     - 12.66 fF
     - 0.0036
     - 0.107
   * - s2, cells' capacitance
     - 95.87 fF
     - 95.87 fF
     - 0.0087
     - 0.000
   * - s2, routes' capacitance
     - 31.85 fF
     - 9.56 fF
     - 0.0088
     - 0.196
   * - s3, cells' capacitance
     - 56.37 fF
     - 39.46 fF
     - 0.0203
     - 0.343
   * - s3, routes' capacitance
     - 28.22 fF
     - 4.23 fF
     - 0.0204
     - 0.490
   * - gates, cells' capacitance
     - 21.41 fF
     - 14.98 fF
     - 0.0625
     - 0.402
   * - gates, routes' capacitance
     - 20.17 fF
     - 3.03 fF
     - 0.0613
     - 1.051
   * - lo, cells' resistance
     - 2.95 ohm
     - 1.47 ohm
     - 0.0638
     - 0.094
   * - lo, routes' resistance
     - 2.15 ohm
     - 0.64 ohm
     - 0.1334
     - 0.201
   * - lines, cells' resistance
     - 14.82 ohm
     - 7.41 ohm
     - 0.0271
     - 0.201
   * - lines, routes' resistance
     - 3.69 ohm
     - 1.11 ohm
     - 0.1237
     - 0.319
   * - s1, cells' resistance
     - 15.72 ohm
     - 7.86 ohm
     - 0.0045
     - 0.035
   * - s1, routes' resistance
     - 12.36 ohm
     - 3.71 ohm
     - 0.0352
     - 0.304
   * - s2, cells' resistance
     - 30.07 ohm
     - 15.03 ohm
     - 0.0016
     - 0.024
   * - s2, routes' resistance
     - 18.27 ohm
     - 5.48 ohm
     - 0.0151
     - 0.194

The sensitivities agree with review R24's second simulation, 0.055 dB per fF on a gate, 0.019 on s3, 0.0086 on s2, 0.0038 on s1, 0.0007 on the lines, 0.17 dB per ohm on lo and 0.13 on the lines, within the difference between today's netlist and the budget point. The capacitor cells' resistance costs less per ohm than a route's, because a plate's resistance lies in series with its own branch only. The sum of the costs over today's lo_path is 4.00 dB against the reserve of 0.3 dB, so the study exits with status 1. The linear sum, 4.00 dB, stands for the 4.29 dB between today's -17.96 dB and the budget point's -13.67 dB. The difference is the curvature of the costs over excesses of two to seven times an entry's budget, which sensitivities taken at the budget point do not see. ``lepus:budget:lo_path_nodes`` on ``signoff/pending`` carries it.

Where the gain goes
~~~~~~~~~~~~~~~~~~~

Each row below is one run of the study's scaling option at tt and 27 C on the extracted lo_path of the design at commit 8991d86, the command ``tclsh benches/role_study.tcl -corner tt -temp 27`` with the scale arguments of the row.

.. list-table::
   :header-rows: 1

   * - Scale arguments
     - Gain (dB)
     - Image ratio (dBc)
   * - ``-scale all:c:1`` (lo_path as extracted)
     - -17.80
     - -50.52
   * - ``-scale all:r:0.01``
     - -15.45
     - -57.21
   * - ``-scale all.routes:c:0 -scale all.routes:r:0``
     - -14.04
     - -54.22
   * - ``-scale all.routes:c:0.3 -scale all.routes:r:0.3``
     - -15.22
     - -54.02
   * - ``-scale all.routes:c:0``
     - -15.61
     - -50.85
   * - ``-scale all.cells:r:0``
     - -17.23
     - -48.94
   * - ``-scale gates:c:0.5``
     - -16.62
     - -50.44
   * - ``-scale s3:c:0.5``
     - -17.00
     - -50.53
   * - ``-scale lines:r:0``
     - -17.05
     - -51.51
   * - ``-scale s1:r:0``
     - -17.33
     - -52.07
   * - ``-scale lo:r:0``
     - -17.43
     - -50.52
   * - ``-scale s2:r:0``
     - -17.45
     - -53.22

The routes cost 3.76 dB at tt and 27 C, 2.19 dB of it in their capacitance. The wire resistance of the nodes as a whole costs 2.35 dB, most of it on the lines, s1, lo and s2, and the capacitor cells' resistance inside lo_path 0.57 dB. Halving every capacitance on the gates gains 1.18 dB and on s3 0.80 dB. The resistors scaled by 0.01 read -15.45 dB, as the one-off run of every resistor of the netlist did before; the study's option leaves vss, the baseband and the RF nets as extracted.

Closed form against the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh lib/sizing.tcl -report build/study/roles/nodes.txt`` puts today's measured capacitance and routes' resistance on every node of the sizing's closed form and reads -15.60 dB at x1, against -17.80 dB for the extracted lo_path at tt and 27 C. With the resistance between devices on every node in place of the routes' share it reads -16.01 dB, near review R26's -15.9 dB, and with the capacitor ports' resistance added in series with each node it reads -18.75 dB. No tolerance is set on the difference, which has three causes.

- The capacitor cells' plate resistance lies in series with each branch capacitor, and the closed form has no element there. On a node it would be counted against the whole node current, which overstates it, as the -18.75 dB shows.
- The wiring is distributed. The extraction splits each net into pieces and lumps its capacitance on a few of them, while the closed form holds one pi a node.
- The couplings between nets, 39.9 fF between the lines and up to 8.8 fF between the first stage's outputs, are in the extraction and not in the closed form.

The sizing at commit 8991d86 took the budget's routes in place of the former allowances, and read -12.96 dB at x1, -12.77 dB at x1.39 and -13.17 dB at x0.70 with its floor at -14 dB (``tclsh lib/sizing.tcl``). Its sizes were those of the former allowances, because a node's shunt and series resistance move no pole. Only the resistor fault's size moved, from +57 % to +58 % (unit length 15.235 um). With the redrawn role cells and 15 pF coupling capacitors the committed sizing reads -11.44 dB at x1, -11.31 dB at x1.39 and -11.59 dB at x0.70, and the fault size is +59 % (unit length 15.340 um).

Attempts
~~~~~~~~

Each row adds one change to the row above. Each figure is a one-off ac run at tt and 27 C of the study's lo_path configuration (``signoff sim build/study/roles/lo_path/study.toml ac --corner tt --at temp=27``) on lo_path as it was built at that step of the drawing. No committed script rebuilds the layouts of the earlier rows. The committed layout carries every change of the table and reads -17.80 dB at tt and 27 C in the study's run.

.. list-table::
   :header-rows: 1

   * - Change
     - Image ratio (dBc)
     - Gain (dB)
   * - first drawing, every track and stub of its via's width
     - -47.68
     - -23.73
   * - coupling and first two stages' capacitor tracks 2 um, 2 um and 1 um wide
     - -48.11
     - -19.47
   * - capacitor cells turned so their channel lies near the resistor cell, quads about the last band
     - -46.18
     - -19.05
   * - capacitor plate tabs as wide as the tracks, with vias over their whole crossing
     - -45.82
     - -18.64
   * - stubs widened outside their cells
     - -51.67
     - -18.80
   * - shielded quad gate tracks, quads facing the last crossing
     - -50.21
     - -18.45
   * - only stubs longer than 20 um widened
     - -49.90
     - -18.23
   * - wide signal columns before the first two stages, isolation resistors in a crossing of their own
     - -50.40
     - -17.79

Wider stubs removed most of the image-ratio loss, because each branch's route to its column had a different length of narrow metal. Two more changes made matters worse and were taken back. Capacitor tracks of 4 um, 4 um, 2 um and 1 um on the coupling capacitors and the first three stages read -18.90 dB, because the wider channel added more capacitance than its resistance saved. ``impedance_divisor 3`` with the measured route wiring read -18.70 dB, as above.

Couplings between phase nets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coupling check fails lo_path on 28 pairs of phase nets that no branch joins. The largest is line_n to line_p, 39.9 fF, across the two input lines. The first stage's outputs couple to each other by 7.2 fF to 8.8 fF, the second stage's by 2.6 fF to 3.5 fF, the third stage's by 1.2 fF to 1.7 fF and the gates by 0.67 fF to 2.1 fF, against a bound of 0.545 fF. Most of this lies in the capacitor cells, where every plate tab crosses the other groups' tracks, and it falls on every pair of a stage nearly alike, so the image ratio stays within its budget. The role cells' check holds each cell to 1 % of its own stage's branch, and lo_path's holds every stage to the last stage's, which the cells as drawn cannot meet. The test ``role_study-path-12`` runs the check on lo_path as built and stays in ``tests/misses``.


Role cells within the budget
----------------------------

The per-node budget gives the role cells half the first cells' resistance on lo, the lines, s1 and s2 and 30 % less ground capacitance on s3 and the gates (review R24, R27). The capacitor cells now run paired plate tracks, take wide tracks only on the plates whose resistance costs more than their capacitance, draw no spines where a row has nothing to join, and join the five rows of the 15 pF coupling capacitors with strapped spines. The mixer quads run each phase's two gate tracks inside one shield. The role cells meet their shares of the budget on every node but the ground capacitance of lo and the lines, which the larger coupling capacitors raise at a cost of 0.027 dB, and the extracted lo_path gains 2.17 dB.

Design
~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Wiring options
     - Reason
   * - coupling_cap
     - ``-paired 1 -track {3 4} -straps 1``, 10 units of 27.235 um a side
     - lo and the lines, where an ohm costs 0.064 dB and 0.027 dB and a femtofarad almost nothing
   * - pp_stage1_cap
     - ``-paired 1 -track 4``
     - the lines and s1
   * - pp_stage2_cap
     - ``-paired 1 -track 2``
     - s1 and s2
   * - pp_stage3_cap
     - ``-paired 1 -track {0.28 0.7}``
     - bottom plates on s2 widened, top plates on s3 at the least width
   * - pp_stage4_cap
     - ``-paired 1``
     - s3 and the gates, where a femtofarad costs more than an ohm (review R28)
   * - mixer_i, mixer_q
     - ``-shield 1 -tied 1``
     - G_A and G_C, and G_B and G_D, are one net each in the tile

Pairing puts each group's top and bottom plate tracks side by side, so that the coupling between them lies across the group's own capacitor and adds to the branch. The sizing takes that wiring off the MIM units, 83.4 fF, 34.7 fF, 14.4 fF and 7.6 fF a branch from the first stage to the last against 64.7 fF, 22.3 fF, 7.7 fF and 3.0 fF before. A shield between neighbouring phases stays everywhere (review R20, R30). The polyphase capacitors are one row of used units each, so they now draw no spines, and each port stands at the end of its track. The resistor cells are unchanged.

The coupling capacitors are 15 pF, the value that the budget's scaling runs took (review R24), ten units a plate in five rows. Strapped spines and 3 um and 4 um tracks hold lo and the lines within their resistance budget despite the larger cell. The noise row and the bypass fault hold at 15 pF (Noise study of the bias node).

The sizing and the role cells are built together until the sizes no longer move. The wiring file is read from the cells built from the parameters, and the parameters from the wiring file. With pair tracks 0.16 um apart two unit sides alternated between 5 nm steps, and 0.18 um gives a fixed point, so ``paired_track_space`` in ``lib/lepus/draw.tcl`` is 0.18 um.

Cell shares
~~~~~~~~~~~

Each figure is the greatest port of the cell on the node, capacitance to B in fF and resistance as the real part of the port impedance at 1.8 GHz in ohm. The before column is the study of the design before the change (``tclsh benches/role_study.tcl`` at commit 8991d86), the after column the run of ``tclsh benches/role_study.tcl -wiring lib/sizing_wiring.txt`` on the committed design. The quads' gate wiring is from ``tclsh benches/cell_wiring.tcl mixer_i`` with ``-tied 0`` and as committed.

.. list-table::
   :header-rows: 1

   * - Cell and plate
     - Node
     - C before
     - C after
     - R before
     - R after
   * - coupling_cap top
     - lines
     - 131.3
     - 274.5
     - 2.87
     - 1.26
   * - coupling_cap bottom
     - lo
     - 210.6
     - 422.5
     - 2.95
     - 0.91
   * - pp_stage1_cap top
     - s1
     - 58.3
     - 46.4
     - 7.28
     - 3.44
   * - pp_stage1_cap bottom
     - lines
     - 74.1
     - 59.6
     - 7.29
     - 3.44
   * - pp_stage2_cap top
     - s2
     - 33.2
     - 22.7
     - 9.74
     - 4.43
   * - pp_stage2_cap bottom
     - s1
     - 40.4
     - 28.5
     - 9.55
     - 4.34
   * - pp_stage3_cap top
     - s3
     - 19.2
     - 9.7
     - 24.27
     - 22.95
   * - pp_stage3_cap bottom
     - s2
     - 22.7
     - 14.0
     - 22.85
     - 9.49
   * - pp_stage4_cap top
     - gates
     - 14.9
     - 7.3
     - 17.94
     - 16.53
   * - pp_stage4_cap bottom
     - s3
     - 17.4
     - 8.5
     - 16.81
     - 15.12
   * - pp_stage3_res, output
     - s3
     - 13.3
     - 13.3
     - 
     - 
   * - pp_stage4_res, input and output
     - s3, gates
     - 6.5
     - 6.5
     - 
     - 
   * - mixer quad, G_A and G_C
     - gate_ip, gate_qp
     - 5.82
     - 3.59
     - 
     - 
   * - mixer quad, G_B and G_D
     - gate_in, gate_qn
     - 6.31
     - 4.29
     - 
     - 

Summed over the cells on each node, the greatest net against the budget of ``lib/path_budget.txt``:

.. list-table::
   :header-rows: 1

   * - Node
     - Before
     - After
     - Budget
     - Change
   * - lo, R cells
     - 2.95 ohm
     - 0.91 ohm
     - 1.47 ohm
     - -69 %
   * - lines, R cells
     - 14.82 ohm
     - 6.96 ohm
     - 7.41 ohm
     - -53 %
   * - s1, R cells
     - 15.72 ohm
     - 7.29 ohm
     - 7.86 ohm
     - -54 %
   * - s2, R cells
     - 30.07 ohm
     - 13.02 ohm
     - 15.03 ohm
     - -57 %
   * - s3, C cells
     - 56.4 fF
     - 38.0 fF
     - 39.5 fF
     - -33 %
   * - gates, C cells
     - 21.4 fF
     - 13.8 fF
     - 15.0 fF
     - -36 %

The cells' capacitance on s1 and s2 fell too, by 24 fF and 19 fF, because the pairs carry one B neighbour a track instead of two. On lo and the lines it rose, to 422.5 fF and 516.1 fF against budgets of 315.9 fF and 462.5 fF, for 0.027 dB of cost at their sensitivities. The spread of the capacitor ports' resistance from group A to group D is 1.2 ohm in pp_stage1_cap, 1.5 ohm in pp_stage2_cap, 6.6 ohm on pp_stage3_cap's top plates and 5.6 ohm on pp_stage4_cap's. The image ratio of the extracted lo_path judges it (review R29), and it improved.

Figures of the extracted lo_path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both rows are the worst condition of each figure over the five corners and three temperatures. Before is the study at commit 8991d86, after the run on the committed design, which took 14 min on 8 cores beside two signoff runs.

.. list-table::
   :header-rows: 1

   * - lo_path
     - Image ratio (dBc)
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
   * - before
     - -43.71 (ss_fast_passives, -40 C)
     - 0.736 (ss_fast_passives, -40 C)
     - 0.0495 (ff_slow_passives, 125 C)
     - -17.96 (ff_slow_passives, 125 C)
   * - after
     - -44.83 (ss_fast_passives, -40 C)
     - 0.654 (ss_fast_passives, -40 C)
     - 0.0322 (ff_slow_passives, 125 C)
     - -15.79 (ff_slow_passives, 125 C)
   * - after, worst of 40 samples at tt
     - -44.09 (27 C, sample 21)
     - 0.653 (27 C, sample 21)
     - 0.0483 (-40 C, sample 6)
     - -15.78 (125 C, sample 22)

The extracted role cells under the schematic read -51.97 dBc, 0.286 degrees and -11.71 dB at worst, against -51.00 dBc, 0.322 degrees and -13.07 dB before, and so meet their step's -13 dB again. The gain of lo_path still misses the plan's -14 dB by 1.79 dB. The node costs add to 2.256 dB against 4.000 dB before, all of it in the routes: the gates' routes 0.807 dB, s3's 0.499 dB, s2's 0.231 dB, the lines' resistance 0.214 dB, s1's capacitance 0.151 dB and resistance 0.133 dB, and s2's resistance 0.120 dB. The gates' routes, quads included, carry 16.2 fF a net against 20.1 fF before. The compact lo_path of the next work item draws the routes.

The couplings between phase nets that no branch joins rose on the first nodes. line_n to line_p reads 88.6 fF against 39.9 fF, the first stage's outputs 9.0 fF to 10.6 fF against 7.2 fF to 8.8 fF, and the second stage's 3.0 fF to 3.9 fF against 2.6 fF to 3.5 fF. The third stage's stay at 1.1 fF to 1.5 fF and the gates' at 0.58 fF to 1.7 fF. The wide plate tabs of the first cells cross the other groups' wide tracks. The couplings fall on every pair of a stage nearly alike, and the image ratio improved, so ``lepus:budget:lo_path_coupling`` carries them on.

Attempts
~~~~~~~~

Each row is a run of ``tclsh benches/cell_wiring.tcl`` on the committed unit sizes with the options given, the greatest port of each plate. The rules given as ``-rule`` change the drawing core's value for that run alone.

.. list-table::
   :header-rows: 1

   * - Cell and options
     - Top C (fF)
     - Top R (ohm)
     - Bottom C (fF)
     - Bottom R (ohm)
   * - pp_stage3_cap ``-paired 0 -track 0.28``
     - 15.54
     - 22.71
     - 18.93
     - 21.29
   * - pp_stage3_cap ``-paired 0 -track 0.28 -rule shielded_track_space=1500``
     - 11.25
     - 23.17
     - 16.37
     - 22.04
   * - pp_stage3_cap ``-paired 0 -track 0.28 -dummies 0``
     - 14.04
     - 18.66
     - 17.94
     - 17.24
   * - pp_stage3_cap ``-paired 0 -track "0.28 0.7"``
     - 15.52
     - 22.71
     - 21.07
     - 9.56
   * - pp_stage3_cap as committed
     - 9.74
     - 22.95
     - 14.00
     - 9.49
   * - pp_stage4_cap ``-paired 0``
     - 11.14
     - 16.41
     - 13.60
     - 15.23
   * - pp_stage4_cap ``-paired 0 -rule shielded_track_space=1500``
     - 8.63
     - 16.88
     - 12.83
     - 16.08
   * - pp_stage4_cap ``-paired 0 -dummies 0``
     - 10.07
     - 13.60
     - 12.81
     - 12.40
   * - pp_stage4_cap as committed
     - 7.27
     - 16.53
     - 8.54
     - 15.12
   * - pp_stage2_cap ``-paired 0 -track 1``
     - 26.57
     - 9.13
     - 33.50
     - 8.84
   * - pp_stage2_cap ``-paired 0``
     - 31.55
     - 4.34
     - 39.67
     - 4.37
   * - pp_stage2_cap as committed
     - 22.75
     - 4.43
     - 28.52
     - 4.34
   * - pp_stage1_cap ``-paired 0 -track 2``
     - 47.14
     - 6.74
     - 62.68
     - 6.76
   * - pp_stage1_cap ``-paired 0``
     - 59.80
     - 3.36
     - 77.14
     - 3.45
   * - pp_stage1_cap ``-track 3``
     - 39.25
     - 4.55
     - 52.52
     - 4.54
   * - pp_stage1_cap as committed
     - 46.35
     - 3.44
     - 59.62
     - 3.44
   * - coupling_cap ``-paired 0 -straps 0 -track 2``
     - 215.53
     - 3.77
     - 334.39
     - 3.64
   * - coupling_cap ``-straps 0``
     - 198.80
     - 2.82
     - 339.93
     - 2.16
   * - coupling_cap ``-track 2``
     - 228.88
     - 1.73
     - 346.29
     - 1.69
   * - coupling_cap ``-track "2 4"``
     - 241.35
     - 1.81
     - 415.30
     - 0.89
   * - coupling_cap ``-track 4``
     - 308.09
     - 1.00
     - 429.77
     - 0.91
   * - coupling_cap as committed
     - 274.46
     - 1.26
     - 422.50
     - 0.91

Widening alone halves a plate's resistance but adds a fifth to a quarter of its capacitance, 12.7 fF on pp_stage1_cap's top plates and 5.0 fF on pp_stage2_cap's, which on s1 and s2 costs more gain than the ohms return. Pairing takes back more than widening adds. Wider shield spacing lowers the last stages' top plates by about a quarter and their bottom plates by a sixth or less, because the bottom plate tabs cross the longer channel. A run with pairs 1 um from their B tracks (``-rule paired_shield_space=1000``) lowered the last stages' plates by 0.3 fF to 0.7 fF more, but its taller bands of ports collided in lo_path's third crossing, so 0.6 um stays until the compact lo_path places the cells again. Without dummies the last stages' ports lose 0.8 fF to 1.5 fF and 2.8 ohm to 4.1 ohm, at the price of unlike surroundings for the end units. Dummies stay. The coupling capacitors' spines carry most of their resistance without straps, 2.82 ohm and 2.16 ohm on 3 um and 4 um tracks. ``-track 4`` on both plates reads 1.00 ohm on the lines for 34 fF more than 3 um, and 3 um stays within the lines' budget with the first stage's plates.
