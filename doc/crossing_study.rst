Crossing run of the LO tile schematic
=====================================

The specification judges the LO tile at five corners, each at -40 C, 27 C and 125 C, and the bias rows also at 1.1 V, 1.2 V and 1.3 V. Its corners join transistor process, passives, supply and temperature in fixed ways, slow with high passives at 1.1 V and 125 C, fast with low passives at 1.3 V and -40 C, and the two crossed-passive corners at 1.1 V. The crossing run tries the combinations between them that the rows' ranges of temperature and supply allow, on the tile schematic and outside CI. This is the first crossing run of the plan. The crossing study after extraction follows the tile layout.

Design
------

The run takes the tile schematic as it stands, with the mixer and replica of four 0.95 um fingers and 30 source units and the polyphase network at half the first impedance with 15 pF coupling capacitors and the MIM units of the redrawn role cells (LO tile design notes), and the feed, isolation and bypass values of the noise study. It adds fourteen corners. Where a crossing names no passives, resistors and capacitors are typical. The ss crossing names only its transistors and so runs with typical passives, between the ss corner's high and the ss_fast_passives corner's low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - R and C
     - Temperature (C)
     - Supply (V)
   * - ss_cold_1v3
     - ss
     - typical
     - -40
     - 1.3
   * - ff_hot_1v1_low_passives
     - ff
     - low
     - 125
     - 1.1
   * - sf_cold_1v1, sf_cold_1v3
     - sf
     - typical
     - -40
     - 1.1, 1.3
   * - sf_hot_1v1, sf_hot_1v3
     - sf
     - typical
     - 125
     - 1.1, 1.3
   * - fs_cold_1v1, fs_cold_1v3
     - fs
     - typical
     - -40
     - 1.1, 1.3
   * - fs_hot_1v1, fs_hot_1v3
     - fs
     - typical
     - 125
     - 1.1, 1.3
   * - tt_cold_high_passives, tt_hot_high_passives
     - tt
     - high
     - -40, 125
     - 1.2
   * - tt_cold_low_passives, tt_hot_low_passives
     - tt
     - low
     - -40, 125
     - 1.2

Method
------

``tclsh benches/crossing_study.tcl``, from the project root, writes ``build/study/crossing/crossing.toml``. That configuration includes ``signoff/lo_tile.toml`` and adds the fourteen crossings as corners, each with its own supply and temperature. signoff accepts corners added in an including configuration, and the script stops if ``signoff validate`` refuses the file. The script runs each bench once at each crossing, two runs at a time:

::

   signoff sim build/study/crossing/crossing.toml BENCH --corner CROSSING --at temp=T [--at vdd=V] \
       --samples 0 -j 1 --out build/study/crossing/runs/CROSSING_BENCH

The bias bench runs at the crossing's supply through ``--at vdd``. The ac and noise benches run at the corner's supply, which is the same value. ``--samples 0`` leaves out the mismatch rows, which signoff would otherwise sample 40 times at an added corner too. signoff sim loads the kit's combined model library (``libs.tech/combined``) with the corner's transistor and resistor and capacitor files, seed 1 and one ngspice thread.

The script takes every row of ``signoff/lo_tile.limits.toml`` without samples and not stretch that a bench of the run prints, and refuses a crossing outside a row's range of temperature or supply. It reads each figure from the run's ``run.log`` and, for the post scripts' figures, ``post.log``, and checks every value and the count against signoff's line for the run. It judges each row against its limit and stops if signoff's own verdict for that row differs. A missing figure, a garbled value and a failed run stop the script, so the table never holds a blank. It prints the table of every figure and the worst of each row, and writes both to ``build/study/crossing/table.md``. The 42 runs took 30 s on 8 cores.

Results
-------

Each figure comes from the run of ``tclsh benches/crossing_study.tcl`` in the folder ``build/study/crossing/runs/CROSSING_BENCH``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Image ratio (dBc)
     - Phase error (deg)
     - Amplitude imbalance (dB)
     - Gain (dB)
     - Noise (nV/rtHz)
     - Supply current (uA)
     - Gate bias (%)
   * - ss_cold_1v3
     - -55.82
     - 0.185
     - 0.0000
     - -7.84
     - 9.53
     - 84.0
     - 11.39
   * - ff_hot_1v1_low_passives
     - -55.04
     - 0.203
     - 0.0000
     - -7.85
     - 14.10
     - 84.3
     - 13.01
   * - sf_cold_1v1
     - -55.82
     - 0.185
     - 0.0000
     - -7.84
     - 9.50
     - 83.5
     - 6.35
   * - sf_cold_1v3
     - -55.82
     - 0.185
     - 0.0000
     - -7.84
     - 9.50
     - 84.3
     - 6.26
   * - sf_hot_1v1
     - -57.46
     - 0.153
     - 0.0000
     - -7.82
     - 12.01
     - 84.0
     - 13.45
   * - sf_hot_1v3
     - -57.46
     - 0.153
     - 0.0000
     - -7.82
     - 12.01
     - 84.8
     - 13.32
   * - fs_cold_1v1
     - -55.82
     - 0.185
     - 0.0000
     - -7.83
     - 9.50
     - 80.6
     - 12.89
   * - fs_cold_1v3
     - -55.82
     - 0.185
     - 0.0000
     - -7.83
     - 9.50
     - 84.2
     - 13.35
   * - fs_hot_1v1
     - -57.46
     - 0.153
     - 0.0000
     - -7.82
     - 12.00
     - 80.6
     - 5.03
   * - fs_hot_1v3
     - -57.46
     - 0.153
     - 0.0000
     - -7.82
     - 12.01
     - 85.0
     - 5.77
   * - tt_cold_high_passives
     - -55.53
     - 0.192
     - 0.0000
     - -7.81
     - 8.13
     - 83.9
     - 3.56
   * - tt_hot_high_passives
     - -55.53
     - 0.192
     - 0.0000
     - -7.80
     - 10.24
     - 84.4
     - 4.02
   * - tt_cold_low_passives
     - -47.45
     - 0.486
     - 0.0000
     - -7.88
     - 11.12
     - 83.9
     - 3.56
   * - tt_hot_low_passives
     - -55.04
     - 0.203
     - 0.0000
     - -7.86
     - 14.14
     - 84.4
     - 4.02

The worst of each row over the crossings is set beside the worst at the specification's corners from ``signoff run signoff/lo_tile.toml``, as the LO tile design notes and the noise study give it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
     - At
     - Worst at the specification's corners
     - At
   * - image_ratio
     - at most -30 dBc
     - -47.45 dBc
     - tt_cold_low_passives
     - -46.69 dBc
     - ss_fast_passives, -40 C
   * - phase_error
     - at most 3 deg
     - 0.486 deg
     - tt_cold_low_passives
     - 0.531 deg
     - ss_fast_passives, -40 C
   * - amplitude_imbalance
     - at most 1 dB
     - 0.0000 dB
     - every crossing
     - 0.0000 dB
     - every corner
   * - gain
     - at least -15 dB
     - -7.88 dB
     - tt_cold_low_passives
     - -7.88 dB
     - ss_fast_passives, -40 C
   * - noise
     - at most 30 nV/rtHz
     - 14.14 nV/rtHz
     - tt_hot_low_passives
     - 14.18 nV/rtHz
     - ss_fast_passives, 125 C
   * - supply_current
     - at most 150 uA
     - 85.0 uA
     - fs_hot_1v3
     - 85.3 uA
     - ff, 125 C, 1.3 V
   * - gate_bias
     - at most 15 %
     - 13.45 %
     - sf_hot_1v1
     - 13.01 %
     - ff, 125 C, 1.1 V

Findings
--------

Every row is met at every crossing. No design change follows from the run.

The gate_bias row is the only one that the crossings move past the specification's corners. sf at 125 C and 1.1 V reads 13.45 %, 0.44 points above the worst of the sign-off and 1.55 points inside the row, as the finger study foresaw for this condition. fs at -40 C and 1.3 V follows at 13.35 %. On the fs side the higher supply is the worse one (12.89 % at 1.1 V), while on the sf side it is the lower one. The bias figures do not depend on the passives, so both tt crossings at one temperature read the same, and ff at 125 C and 1.1 V with low passives repeats the 13.01 % of the ff and ff_slow_passives corners.

The ac figures follow the RC products and temperature, and hardly the transistors. sf and fs at one temperature give the same image ratio, phase error and amplitude imbalance at both supplies, and their gain differs by 0.01 dB at most. tt with low passives at -40 C gives the worst image ratio and phase error of the crossings, 0.76 dB and 0.045 degrees better than ss_fast_passives at -40 C, and the least gain, equal to ss_fast_passives at -40 C within 0.01 dB.

fs at 1.1 V draws 80.6 uA at both temperatures, 4 % to 5 % less than at 1.3 V. The noise at the bias node stays below the specification's worst at every crossing.
