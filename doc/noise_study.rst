Noise study of the bias node
============================

The mixer gates take their bias from the replica through a feed resistor to the bias node vbias, which a MIM bypass capacitor holds to ground, and from vbias through two isolation resistors to the polyphase input lines (Design Techniques for Low Power High Bandwidth Upconversion in CMOS, Section 3.1). The noise row holds the density at vbias at 100 kHz to at most 30 nV/rtHz. The design aims for at most 20 nV/rtHz with the bypass capacitor and at least 40 nV/rtHz without it, worst over corners and temperatures, so that the row passes with margin and removing the capacitor fails it with margin.

Design
------

The feed resistor, the isolation resistors and the bypass capacitor are chosen together.

.. list-table::
   :header-rows: 1

   * - Part
     - Role cell
     - Value
     - Units
   * - feed resistor
     - feed_res
     - 1 Mohm
     - 32 series units of 1.41 um by 134.48 um
   * - isolation resistors
     - isolation_res
     - 500 kohm a side
     - 16 series units a side
   * - bypass capacitor
     - bypass_cap
     - 40 pF
     - 24 units of 28.72 um

Above the corner of the feed resistor and the bypass capacitor (4 kHz) the capacitor shunts the resistor's noise, and at 100 kHz what is left falls with the square root of the resistance. Without the capacitor, vbias still sees ground through the isolation resistors, the 15 pF coupling capacitors and the 50 ohm LO source. At 100 kHz the two coupling capacitors together are about 53 kohm, so small isolation resistors would form a divider with the feed resistor and hold the noise under the row even with the capacitor removed. The isolation resistors are therefore made large, so that the bypass capacitor alone decides the row.

Method
------

Every figure comes from ``benches/noise.sp``, a .noise analysis of v(vbias) at 100 kHz with lo_p and lo_n driven through 50 ohm each as in the ac bench and 10 uA drawn out of iref as in the bias bench. Every run goes through ``signoff sim``, which loads the kit's combined model library (``libs.tech/combined``). The kit's plain ngspice library gives the width-specific res_high_po models, which Magic extracts for 1.41 um units, no thermal noise at all, so a run on it would treat the feed and isolation resistors as noiseless.

The study runs ``tclsh benches/noise_study.tcl``. It writes each variant's copies of the tile schematics and a configuration of its own under ``build/study/noise/``, and runs ``signoff sim`` on the noise bench at the specification's five corners and three temperatures. Without the bypass capacitor it applies the bypass fault patch, ``tests/faults/bypass_capacitor.patch``, to the copy. Variants replace a role cell by device lines of the same units, so they leave out the role cells' wiring.

The bench was compared once with a lone feed resistor. The feed role cell alone from vbias to ground reads 128.75 nV/rtHz at tt, 27 C and 1 kHz, against sqrt(4kTR) = 128.74 nV/rtHz for 999986 ohm (test ``noise-feed-1``).

Results
-------

Each cell gives the least or greatest density over the 15 corners and temperatures, with where it falls, from the run of ``tclsh benches/noise_study.tcl``.

.. list-table::
   :header-rows: 1

   * - Variant
     - With bypass, greatest (nV/rtHz)
     - Without bypass, least (nV/rtHz)
   * - design
     - 14.2 (ss_fast_passives, 125 C)
     - 45.8 (ss_fast_passives, -40 C)
   * - bypass 20 pF (12 units)
     - 25.3 (ss_fast_passives, 125 C)
     - not run
   * - bypass 30 pF (18 units)
     - 18.2 (ss_fast_passives, 125 C)
     - not run
   * - isolation 31 kohm a side (1 unit)
     - 9.0 (ff_slow_passives, 125 C)
     - 14.6 (ss_fast_passives, -40 C)
   * - isolation 125 kohm a side (4 units)
     - 14.1 (ff, 125 C)
     - 25.7 (ss_fast_passives, -40 C)
   * - feed 500 kohm (16 units)
     - 15.5 (ss_fast_passives, 125 C)
     - 42.3 (ss_fast_passives, -40 C)

The design holds both margins: at most 14.2 nV/rtHz with the capacitor and at least 45.8 nV/rtHz without it. The greatest density without the capacitor is 72.2 nV/rtHz at ff_slow_passives and 125 C. A 20 pF capacitor misses the 20 nV/rtHz aim, and 30 pF meets it with less margin for 25 % less area. Isolation resistors of 125 kohm or less leave the noise without the capacitor under 40 nV/rtHz, and 31 kohm leaves it under the 30 nV/rtHz row at every corner, where removing the capacitor would pass. A 500 kohm feed resistor would also hold both margins, with less margin on both sides.

The coupling capacitors grew from 5 pF to 10 pF with the role-cell study (LO tile design notes, section Study of the extracted role cells) and to 15 pF with the per-node budget (section Role cells within the budget). Each step raised the design's greatest density with the capacitor, from 11.8 nV/rtHz to 13.6 nV/rtHz and then 14.2 nV/rtHz, and lowered the least without it, from 47.1 nV/rtHz to 46.0 nV/rtHz and then 45.8 nV/rtHz. The figures at 15 pF are from the run of ``tclsh benches/noise_study.tcl`` on the committed design. The least without the capacitor stays above both the 30 nV/rtHz row and the 40 nV/rtHz aim, so the bypass fault still fails the row.

In sign-off
-----------

``signoff run signoff/lo_tile.toml`` judges the noise row on the schematic at all 15 conditions and meets it at 14.18 nV/rtHz, at ss_fast_passives and 125 C. The same run plants the bypass fault and passes it: without the capacitor every one of the 15 runs is outside the row, the least at 45.85 nV/rtHz and the greatest at 72.20 nV/rtHz. When lo_bias is drawn, the fault patch must remove the capacitor from the layout too.
