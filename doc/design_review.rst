Design review
=============

The plan of the filter was reviewed before design work by reviewers who had
no part in it and worked from the requirements and the plan alone. They
reported only faults they could show with a concrete case. A second reading
of the plan and the specification later added two cases (R1 and R2 below),
and the plan of the second cut was reviewed in the same way (S1 to S5),
and the second cut itself by running it where its corners do not reach
(T1 to T8, and T9, the start-up bench read at two time steps).
The table keeps each finding with the fix taken and the test, bench or
signoff row that covers it. Rows and benches named here are those of
``signoff/aalwaveletfilter.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Both ranges at tt. Each drain node carries half of the differential
       input, so a cell integrates at Δβ\ :sub:`C` V\ :sub:`DS`/(2 C\ :sub:`n`).
       Sizing Δβ\ :sub:`C` V\ :sub:`DS` to the coefficient would run every
       integrator at half speed (15 Hz and 60 Hz).
     - high
     - G is defined per output side, G = Δβ\ :sub:`C` V\ :sub:`DS`/2 =
       coefficient × k × C\ :sub:`n`. The synthesis sizes every cell from
       the difference of the two devices' triode gm in the device table.
     - rows fc_30, fc_120; ``tests/test_synth.py`` (cell G against
       coefficient × k × C\ :sub:`n`); bench ``cell_gm`` shows the sign and
       the per-side G of one cell
   * - 2
     - Any corner, DC. A PMOS common-gate M2 sensing the drain and a PMOS M4
       on the drain close the regulation loop with positive feedback, so
       every cell latches.
     - high
     - M2's current is turned round by an NMOS mirror onto M4's gate node,
       which a PMOS source (vbp) loads. One inversion, two poles, with a MOS
       capacitor on M4's gate node for compensation.
     - bench ``cell_loop`` (drain error and step ringing at both VTUNE
       values); row regulation_stability
   * - 3
     - Every corner. Triode gm is not proportional to V\ :sub:`DS` in this
       kit (gm at 100 mV over gm at 25 mV is 3.5 rather than 4), so a divider
       alone would miss the 4:1 ratio.
     - high
     - The replica sits behind the divider at vtune_sel and takes vc from
       the same vcgen as the filter. Its servo target is switched 4:1 with
       matched units, so the servo sets the filter's gm on each range.
     - row fc_ratio at every corner; crossings (not yet run)
   * - 4
     - Offset at tt, 30 Hz range. A regulation error δ gives
       (2+Δ)(V\ :sub:`GO` − V\ :sub:`DS`/2)δ/(Δ V\ :sub:`DS`) of input
       offset, so low-Δ cells reach 15 to 20 mV each.
     - medium
     - Offsets are budgeted per cell by Δ, and the regulation devices and
       sinks are sized for matching within the loop-speed limit (see the
       design notes on the M2 transcapacitance).
     - rows offset_30, offset_120
   * - 5
     - Mismatch at ss_cold and ff_hot. The replica's offset over a small
       V\ :sub:`R` moves the centre frequency by 10 to 14 % (sigma).
     - medium
     - V\ :sub:`R` about 100 mV and a replica larger than a filter cell.
       V\ :sub:`R` was first the 10 nA reference through R1 of 10 MΩ. R1
       now carries a 5 nA copy through 20 MΩ (design notes, "Bias
       relaxation after power-up").
     - bench ``offset`` prints both centre frequencies of every sample
   * - 6
     - Power-up at ss_cold and range changes. vc carries the gates of all
       M2 devices, which a 3 nA vcgen slews for tens of milliseconds.
     - medium
     - vcgen had a slew-assist branch that conducted only while its replica
       drain was more than about 10 mV from vtune_sel. It held the 30 Hz
       range in a limit cycle after power-up and was removed. vc now comes
       down through vcgen's start path (design notes, "vcgen slew assist").
       A vc that rose faster than the drains could follow kept a limit
       cycle of about 2 ms. vcgen now pulls vc up with a fixed copy from
       vbn units, under half the drains' rate, and the servo integrator is
       13 pF (design notes, "vcgen pull-up from vbn" and "Servo integrator
       after the vcgen change").
     - row startup (supply ramp on both ranges, range changes both ways)
   * - 7
     - 120 Hz range at ff_hot. Sink currents are six to eight times those of
       the 30 Hz range, so a CMFB compensated on 30 Hz keeps little margin.
     - medium
     - The cmfb is an integrating amplifier whose load is the sink gates,
       with a 2.5 pF lead capacitor from each state node to vcmfb. The lead
       capacitors must also overcome the positive common-mode coupling of
       neighbouring nodes through the pseudo-differential cells, which is
       four times stronger on the 120 Hz range (see the design notes).
     - row cmfb_stability on both ranges, every node
   * - 8
     - tt, smallest cells. Mobility changes with width inside a model bin,
       and A and C in different bins give Δ errors of 12 to 14 % at 0 C
       and 70 C.
     - medium
     - A and C of a cell are drawn in one bin, inside the usable part of it
       (0.42 to 0.54, 0.56 to 0.99 and 1.01 to 2.99 um), and the widths come
       from the device table at the drawn widths.
     - row l2_error at every corner; bench ``cell_gm`` prints the
       effective Δ at 0, 27 and 70 C
   * - 9
     - x6 at tt. At L = 200 um the input gates are 81 % of C\ :sub:`n`.
     - medium
     - L = 140 um, and C\ :sub:`n` includes the gates, the cmfb lead
       capacitors and the load. x6 gets 8 pF so that its MIM stays over one
       half.
     - ``tables/ladder.csv`` (gate share of each node);
       ``tests/test_synth.py``
   * - 10
     - ff_hot. A low lvt threshold moves vcm up and leaves little headroom
       across M4.
     - medium
     - The long lvt input devices have a threshold of about 0.57 V, so vcm
       runs from 0.71 V at ss_cold to 1.37 V at ff_hot (1.03 V at tt) and M4
       keeps about 0.6 V. The regulation loop was checked at ff_hot and at
       ff, 1.62 V, 70 C on its one-cell bench.
     - all rows at ff_hot; bench ``cell_loop``
   * - R1
     - Power-up with range at 1. While vc slews, the replica's gm is low and
       the servo can drive vtune_m to vss and stay there. Every voltage is
       then constant, so a settling check against its own end value passes
       while the filter is dead. Read as a node voltage, 2 % of vtune_sel
       is wider than the whole 30 Hz VTUNE.
     - high
     - The start-up bench takes its final values from the operating point
       of each range, reads VTUNE as vdd − vtune_sel and ramps the supply on
       both ranges. Changing range both ways in the same run is too slow to
       simulate in CI and stands in ``signoff/pending``. In the
       circuit, a weak copy of the servo follower detects the stuck state
       and pulls the servo node down until VTUNE is above about 25 mV.
     - row startup; range changes in ``make range_changes`` (doc/crossings.rst)
   * - R2
     - An input common mode 50 mV above vcm lowers V\ :sub:`GO`, so the b4
       cell's drain node can carry less current than M2 takes, turning M4
       off.
     - medium
     - M2's current (0.4 nA a side) is kept near half of the smallest
       drain-node current at vcm + 50 mV, and V\ :sub:`GO` is about 0.2 V,
       so M4 of the smallest cell still carries 0.48 nA there at tt. The
       response bench also runs at vcm ± 50 mV. The impulse and thd benches
       at vcm ± 50 mV are not run yet.
     - rows cell_m4_on (bench ``cell_loop``), fc_30_cm_shift and
       fc_120_cm_shift; the impulse and thd runs stand in
       ``signoff/pending``
   * - S1
     - 120 Hz range at ff, 1.8 V, 27 C. Raising a node's C\ :sub:`n` so that
       its smallest coupling fits the least unit width raises every cell
       that writes the node, so the stack current does not fall with
       Δ = 1 alone and supply_120 stays above its row.
     - high
     - The supply is found in the stacks: Δ = 1 in every α cell and in d,
       so a stack draws 3 rather than (2+Δ)/Δ times its share, a common
       string length of 160 um, x6 at the base 6 pF because its cells do
       not bind, and b4 kept at a small Δ in the middle width bin. The
       supply bench prints the current of each block.
     - rows supply_30 and supply_120 at every corner, with the block
       figures of bench ``supply``
   * - S2
     - tt, 30 Hz range. With G pinned at the least unit width the total
       node capacitance grows to about 75 pF.
     - low
     - No gate on the total. The synthesis node table gives each node's
       MIM, which stays far below the area budget.
     - ``tables/ladder.csv``
   * - S3
     - Offset at tt, 30 Hz range. M2 of 200 um\ :sup:`2`, strings and sinks
       at 0.5 % give about 22 mV at the output for δ = 0.5 mV.
     - medium
     - δ at most 0.4 mV: M2 of 1000 um\ :sup:`2` whose current is set by a
       1000 um\ :sup:`2` NMOS sink on vbn, and a common-source second stage
       off the matching path (δ is 0.264 mV sigma, bench ``cell_mismatch``,
       tt). The sinks stay at 400 um\ :sup:`2` (0.5 %), because larger ones
       broke the cmfb loops (see the design notes).
     - rows offset_30, offset_120, regulation_stability and the one-cell
       rows of bench ``cell_mismatch``
   * - S4
     - tt, 30 Hz range. The replica's offset over V\ :sub:`R` spreads the
       centre frequency by about 15 % sigma, so some parts leave the window.
     - high
     - The replica is its own fixed-size cell: strings four times wider and
       longer than a filter unit, M2 and its sink doubled as exact copies of
       the cells' own, sinks of 3200 um\ :sup:`2`, and master and target
       units of four times the first cut's area. With four copies of M2 and
       its sink a side the output spreads by 3.0 % sigma over mean at tt
       (bench ``cell_mismatch``, extracted).
     - rows fc_30_mismatch and fc_120_mismatch (every sample) and the
       replica row of bench ``cell_mismatch``
   * - S5
     - Supply ramp on the 120 Hz range at ss_cold and ff_hot. The positive
       common-mode coupling of neighbouring nodes stays, so the state
       common modes lock into an alternating pattern.
     - high
     - The latch came from vbcm, which kept the cmfb tails off for about
       35 ms after power-up. A 20 nA vbcm start-up path and 0.14 nA tails
       fix it (design notes, Start-up latch of the state common modes).
     - row startup from 0 V at every corner, which counts a state common
       mode more than 100 mV from vcm as unsettled; ``make power_up`` for
       slower ramps and the input common mode at vcm ± 50 mV

Review of the bias change
-------------------------

The change of commit 2b3df21 (R1 fed by a copy of the reference current,
vcgen without its slew assist, the cmfb lead resistor and four M2 copies in
the replica) was reviewed in the same way, with the requirements, the plan
and the changed cells only. Its runs used the response bench
with the extracted core and schematic variants of the bias. Both faults are
now fixed in the drawn core.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - ff, 1.8 V, 0 C, resistance and capacitance high, 30 Hz range. The
       four M2 copies take all 2.4 nA of the replica's p side, its M4
       carries 0.05 pA, and the servo sets the cells' VDS to 23.5 mV
       instead of 21.8 mV. fc_ratio reads 3.75 against 3.84 (three copies
       give 4.06).
     - high
     - Fixed with three copies of M2 and its sink a side. At the failing
       case fc_ratio reads 4.049 (bench ``response``, corner
       ff_cold_rc_high, extracted replica bias and cell). The replica
       offset rises from 0.0296 to 0.0481 of sigma over mean against 0.05
       (bench ``cell_mismatch``, tt, 30 samples, extracted replica cell).
     - the corner ff_cold_rc_high of ``make crossings``; row replica_offset.
       The extracted replica cell keeps no device names, so a row on the
       M4 currents was not added and the crossing's fc_ratio stands in.
   * - F2
     - fs, 1.8 V, 27 C, resistance and capacitance low. R1's copy comes
       from the vbp diode, whose sinks are not of the master's geometry, so
       its share of the reference moves with process (4.39 nA at fs to
       5.60 nA at sf). fc_30 reads 42.8 Hz and fc_120 170.9 Hz, outside
       their windows.
     - high
     - Fixed. Five master units feed a PMOS diode of five pairs, and ten
       pairs of the same unit mirror it into R1, for 2.5 nA more supply.
       At the failing case fc_30 reads 37.35 Hz and fc_120 150.30 Hz, and
       at sf with high passives 21.65 and 85.94 Hz (bench ``response``,
       corners fs_rc_low and sf_rc_high, extracted replica bias and cell).
       With the copy tracking the master, V\ :sub:`R` follows R1, and
       ss_cold fell to 19.47 Hz on the 30 Hz range. G is now sized 4.5 %
       higher (design notes, "Design point after R1's copy").
     - the corners fs_rc_low and sf_rc_high of ``make crossings``. R1's
       current over the reference is not printed, because the bias bench
       runs the extracted replica bias, which keeps no device names.

Review of the second cut beyond its corners
-------------------------------------------

A review of the second cut ran the benches where the sign-off corners do
not reach: the temperature ends at every process corner, both supply ends,
and 30 mismatch samples of the whole filter. Its findings and what covers
each of them now:

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - ff, 0 C, 1.98 V, resistance and capacitance low, vcm ± 50 mV. fc_30
       reads 40.37 to 40.95 Hz and fc_120 163.1 to 164.1 Hz, above both
       windows, and at vcm the operating point fell back to a transient and
       read 436 Hz.
     - high
     - Every input string of the cells and the replica is now one unit,
       0.42 um wide in segments of 16 to 20 um, so that no cell drifts
       against another or against the replica with process and temperature
       (design notes, "Strings of different widths drift apart"). The nodes
       were then scaled to put the spread's geometric middle on each
       window's. The nodesets are solved with no guesses at every process
       corner of the lock at both supply and temperature ends, each solution
       is checked for the working state, and a deck picks the guesses of its
       process and temperature. In the whole sign-off run of commit 64af63b
       (schematic with the extracted core) every temperature row read 20.92
       to 34.45 Hz and 83.96 to 138.1 Hz with ratios of 3.998 to 4.018, and
       no operating point fell back to a transient.
     - rows fc_30_temperature, fc_120_temperature and
       fc_ratio_temperature at 0 C and 70 C at every process corner, and
       fc_30_cm_shift and fc_120_cm_shift; ``tests/test_synth.py`` (unit
       strings, segment ranges, delta of b4); ``tests/test_nodeset.py``;
       bench ``spread`` (``make spread``)
   * - T2
     - ss, 0 C, 1.98 V, resistance and capacitance high. Start-up takes
       54.7 ms on the 30 Hz range and 53.6 ms on the 120 Hz range against
       50 ms.
     - high
     - With the replica of delta 10 and the regenerated nodesets, start-up
       reads 27.3 to 38.9 ms at 1.62 V and 1.98 V on ss_cold and ff_hot and
       30.1 to 40.1 ms at the three corners (whole sign-off run of commit
       64af63b). Four times the cmfb tail current also brought the common
       modes in by 16 ms on the second cut, but took the cmfb margin to
       34 degrees, so it was not taken (design notes, "Start-up at the top
       of the supply").
     - row startup_supply at 1.62 V and 1.98 V on ss_cold and ff_hot;
       row startup at every corner
   * - T3
     - tt, 30 mismatch samples. The ratio of the centre frequencies has
       3.0 % sigma about 3.945, and 8 samples fall outside 3.84 to 4.16.
     - high
     - The replica's own drain-to-drain error was the largest part (a linear
       mismatch budget of the replica, design notes "Ratio of the centre
       frequencies under mismatch"). The replica now has delta 10, six M2
       copies a side and five target units on the 30 Hz range against
       twenty on the 120 Hz range. The ratio reads 1.437 % sigma about
       4.006 with no sample outside 3.84 to 4.16, against the 1.3 %
       budget, and stays open.
     - row fc_ratio_mismatch (bench ``offset``, 30 samples, sigma over
       mean at most 1.3 %), listed in ``signoff/pending``
   * - T4
     - Every corner, 120 Hz range. regulation_stability reads 37.5 to
       55.4 % against 20 %.
     - medium
     - The row is out of reach as defined (three attempts in the lock's
       out_of_reach list). Bench ``stability`` now starts from a settled
       servo and reads the drain against vc, and the loop's stability is
       shown by its phase margin from a Tian probe at M4's gate, checked in
       the same deck against a reference loop of known gain.
     - row regulation_phase_margin (bench ``cell_pm``, cells d and
       alpha1f, 25 and 100 mV, every corner); pending row
       regulation_stability with its best figure
   * - T5
     - 0 C and 70 C. The cmfb lead resistor was res_xhigh_po, which ngspice
       holds at 16.0 Mohm at every temperature.
     - medium
     - Six res_high_po units of 2.68 mm (16.0 Mohm at tt, 15.8 and
       16.39 Mohm at 0 and 70 C).
     - row cmfb_stability; bench ``stability`` at the temperature ends in
       ``make crossings``
   * - T6
     - Model at any corner. The node capacitances came from the transistor
       filter's own response, the defaults from an old netlist, and the
       model filtered with no bias or supply and changed range at once.
     - high
     - Not yet done. It is the model's second pass, which follows this
       cut.
     - row model_fc; listed in ``signoff/pending``
   * - T7
     - A values.csv with a row or corner missing, or a nan. The results
       table printed a blank or the nan and exited 0.
     - medium
     - Every configured row is expected at every corner that it is held
       at, and a missing or non-finite figure fails.
     - ``tests/test_results.py`` (a row missing at one corner, a row
       missing everywhere, nan, inf, an empty and a text figure)
   * - T8
     - signoff/pending and doc/crossings.rst said every other row was met
       at the crossings, but start-up, supply, impulse, thd and offset had
       never run at one, and ss hot was missing.
     - medium
     - ``make crossings`` runs each block's benches and the whole-filter
       response at every crossing, and the impulse, startup, thd, offset
       and supply benches at ss, 0 C, 1.98 V; ff, 70 C, 1.62 V; ff, 0 C,
       1.98 V with low passives; and ss, 70 C, 1.62 V with high passives.
     - ``doc/crossings.rst``, which lists what was not run
   * - T9
     - ff_hot, 30 Hz range, start-up. VTUNE's 0.46 mV band read at reltol
       1e-3; the figure moved by milliseconds with the step or netlist.
     - medium
     - Start-up deck at reltol 1e-4 and 20 us steps.
     - row startup_step
