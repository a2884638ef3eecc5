Crossings and range changes
===========================

The sign-off corners pair the slow transistors with the low supply and the
fast ones with the high supply (ss_cold at 1.62 V, ff_hot at 1.98 V), and
each keeps the passives that widen the RC spread. The specification allows
1.62 to 1.98 V and 0 to 70 C at every process corner, so we also run each
block's shortest bench where those ranges cross the other way, where the
passives go against the transistors, and at the skewed corners for the
common-mode and regulation loops. ``benches/crossings.toml`` holds these
corners and includes ``signoff/aalwaveletfilter.toml``, so every bench is
the one that the sign-off runs. None of these runs is part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ss_cold_1v98
     - ss
     - 1.98
     - 0
     - res and cap high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 70
     - res and cap low
   * - ss_rc_low
     - ss
     - 1.8
     - 27
     - res and cap low
   * - ff_rc_high
     - ff
     - 1.8
     - 27
     - res and cap high
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - ff_cold_rc_high
     - ff
     - 1.8
     - 0
     - res and cap high
   * - fs_rc_low
     - fs
     - 1.8
     - 27
     - res and cap low
   * - sf_rc_high
     - sf
     - 1.8
     - 27
     - res and cap high

The last three corners are the crossings of the design review
(``doc/design_review.rst``). At ff_cold_rc_high the replica's M4 must stay
on, and at fs_rc_low and sf_rc_high R1's current copy meets transistors
skewed against the passives. They run the bias bench and the whole-filter
response.

Runs
----

Every figure below comes from one of the runs in this table, with ngspice
45 and one thread per ngspice process. "Extracted core" means that the
replica cell and the replica bias are simulated from their Magic extraction
of ``build/gds`` (capacitance only) and every other cell from its
schematic. The CPU time is user plus system time from ``time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Command
     - Date (UTC)
     - Netlist
     - Wall clock (min)
     - CPU (min)
   * - C
     - 96dd663
     - the ``signoff sim`` commands of ``make crossings``, benches
       ``bias``, ``stability`` and ``response``
     - 2026-12-24, 04:09 to 04:55
     - extracted core
     - 46 for the whole target
     - 133.2 for the whole target
   * - S
     - 96dd663
     - the same commands, benches ``cell_loop`` and ``cell_gm``
     - same run as C
     - schematic (one Delta-gm cell in its fixture)
     - (in C)
     - (in C)
   * - R
     - 72f25cc
     - ``make range_changes``
     - 2026-12-23 23:54 to 2026-12-24 00:03
     - extracted core
     - 8.7
     - 8.7
   * - R2
     - 837e9b3
     - ``make range_changes``
     - 2026-12-24, 06:49 to 06:50
     - extracted core
     - 0.9
     - 0.9
   * - M
     - 72f25cc
     - ``make l2_mismatch JOBS=2``
     - 2026-12-24, 00:05 to 00:11
     - extracted core
     - 6.4
     - 12.6

Run C was made in an export of commit 96dd663 (``git archive``) with its
GDS drawn by ``make layout`` at the start of the run. The target's
``signoff sim`` commands ran in three lanes side by side, each with
``-j 1``, so the nine corners took 46 minutes of wall clock where the
target, one corner after the other with ``JOBS=2``, takes about two hours.
One corner of benches ``cell_loop``, ``cell_gm``, ``bias`` and
``stability`` took 16 to 25 minutes, almost all of it in the stability
deck. Every one of the deck's 28 operating points at every corner falls
back to true gmin stepping after dynamic gmin stepping fails. Benches
``bias`` and ``response`` took 1 to 6 minutes at each review crossing.
``signoff sim`` labels every whole-filter figure "on the schematic" and
writes ``schematic`` in ``values.csv``, because some of the bench's cells
have no layout. The run folders' ``cells.spice`` show the extracted replica
cell and replica bias in benches ``bias``, ``stability``, ``response``,
``impulse`` and ``range_changes``.

Runs R, W and M predate the current replica cell (three copies of M2 a
side in place of four) and R1's current copy in the replica bias. They were
not repeated.

Crossing results
----------------

Each figure is the worst over both ranges (and over the nodes or cells that
the bench reads), with the place where it was found. Rows marked stretch are
project rows of ``benches/crossings.toml`` that gate nothing. Benches
``bias`` and ``cell_gm`` do not run at sf and fs, and the review crossings
run only ``bias`` and ``response``.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Run
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - cmfb_stability (stability), deg
     - C
     - at least 45
     - 55.1 met (x1, 30 Hz)
     - 51.4 met (x3, 120 Hz)
     - 55.1 met (x3, 30 Hz)
     - 54.9 met (x3, 120 Hz)
     - 52.3 met (x3, 30 Hz)
     - 58.2 met (x1, 120 Hz)
   * - servo_stability (stability), %
     - C
     - at most 20
     - 3.22 met (30 Hz)
     - 0.038 met (30 Hz)
     - 0.032 met (30 Hz)
     - 2.71 met (30 Hz)
     - 0.047 met (30 Hz)
     - 0.046 met (30 Hz)
   * - regulation_stability (stability), %
     - C
     - at most 20
     - 35.0 missed (b2, 120 Hz)
     - 44.6 missed (b2, 120 Hz)
     - 42.7 missed (b2, 120 Hz)
     - 38.3 missed (b2, 120 Hz)
     - 37.7 missed (b2, 120 Hz)
     - 42.3 missed (b2, 120 Hz)
   * - bias_vtune_30 (bias), mV, stretch
     - C
     - at most 200
     - 14.2 met
     - 33.5 met
     - 23.8 met
     - 20.7 met
     - not run
     - not run
   * - bias_vtune_120 (bias), mV, stretch
     - C
     - at most 200
     - 76.1 met
     - 171.0 met
     - 117.3 met
     - 107.3 met
     - not run
     - not run
   * - cell_m4_on (cell_loop), nA
     - S
     - at least 0.1
     - 1.55 met
     - 1.31 met
     - 1.46 met
     - 1.46 met
     - 1.63 met
     - 1.29 met
   * - cell_regulation_overshoot (cell_loop), %, stretch
     - S
     - at most 20
     - 0.25 met
     - 0.51 met
     - 0.51 met
     - 0.38 met
     - 0.38 met
     - 0.38 met

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Run
     - Limit
     - ff_cold_rc_high
     - fs_rc_low
     - sf_rc_high
   * - fc_30 (response), Hz
     - C
     - 19.5 to 40.5
     - 23.41 met
     - 37.36 met
     - 21.65 met
   * - fc_120 (response), Hz
     - C
     - 78 to 162
     - 94.78 met
     - 150.3 met
     - 85.94 met
   * - fc_ratio (response)
     - C
     - 3.84 to 4.16
     - 4.049 met
     - 4.023 met
     - 3.970 met
   * - fc_30_cm_shift (response), Hz
     - C
     - 19.5 to 40.5
     - 23.22 met
     - 37.61 met
     - 21.43 met
   * - fc_120_cm_shift (response), Hz
     - C
     - 78 to 162
     - 94.19 met
     - 150.3 met
     - 85.19 met
   * - bias_vtune_30 (bias), mV, stretch
     - C
     - at most 200
     - 18.8 met
     - 31.7 met
     - 15.5 met
   * - bias_vtune_120 (bias), mV, stretch
     - C
     - at most 200
     - 96.7 met
     - 159.8 met
     - 81.1 met

Every run of every bench finished and gave its figures, so no cell of the
tables is a failed run. The limits of the response rows are those of the
locked rows at the sign-off corners.

The servo step moves VTUNE past its final value by 3.2 and 2.7 % on the
30 Hz range at ss_cold_1v98 and ff_rc_high, and by less than 0.05 % at
every other corner and on every 120 Hz run.

Bench ``cell_gm`` ran at the four corners of the first group without error,
but no row reads it, so it has no line in the table. It sweeps its own
temperature (0, 27 and 70 C) and holds the drains with ideal sources, so
the crossing of supply and temperature does not reach it. The effective Δ
of both cells is 1.000 within 0.07 %, and the largest cell's gm at 100 mV
over that at 25 mV is 3.75 to 3.82.

The bias bench puts VTUNE on the 120 Hz range at 171.0 mV at ff_hot_1v62,
29 mV below the 200 mV where the input devices leave triode. The ratio of
the two VTUNE values is 4.93 to 5.35 at the first four corners.

Range changes
-------------

``make range_changes`` runs ``benches/range_changes.sp`` at tt. The filter
starts from the operating point of the 30 Hz range, the range pin goes to
vdd at 1 ms through a pwl on the source behind it, and back to 0 at 61 ms.
Each change is watched for 60 ms. A change has settled once VTUNE, vcm and
the common mode of every state are within 2 % of the new range's operating
point and every state common mode is within 100 mV of vcm, the same rule as
the start-up bench. The deck takes the final values of the 120 Hz range
from an operating point with that range's nodesets.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Settling time
     - Limit (stretch)
     - Result
   * - 30 Hz to 120 Hz range
     - R2
     - 12.0 ms
     - 50 ms
     - met
   * - 120 Hz to 30 Hz range
     - R2
     - 4.7 ms
     - 50 ms
     - met

The deck prints 12.037 and 4.6668 ms, and row range_change_settle reads the
worse, 12.0 ms.

Run R, on commit 72f25cc, left the change back to the 30 Hz range unsettled
60 ms later, in an undamped oscillation of about 550 Hz of every state
common mode and of VTUNE, and its transient took 8.7 minutes. vcgen then
raised vc faster than the cells' drains could follow, which ran every drain
loop into the limit cycle that the design notes describe ("vc overshoot on
the 30 Hz range"). With vc's rise limited by a fixed pull-up (design notes,
"vcgen pull-up from vbn") the same deck settles both changes and takes
under a minute.

L2 error of mismatch samples
----------------------------

``make l2_mismatch`` runs the impulse bench at tt on five fixed-seed
mismatch samples (row l2_error_mismatch, at most 15 % on every sample,
stretch). The L2 error is normalised against H(s) with the best-fit time
scale and gain, on each range.

.. list-table::
   :header-rows: 1

   * - Sample (seed)
     - Run
     - 30 Hz range (%)
     - 120 Hz range (%)
     - Worse range (%)
     - Result
   * - 1
     - M
     - 6.89
     - 6.58
     - 6.89
     - met
   * - 2
     - M
     - 7.17
     - 6.99
     - 7.17
     - met
   * - 3
     - M
     - 6.69
     - 6.71
     - 6.71
     - met
   * - 4
     - M
     - 6.37
     - 6.02
     - 6.37
     - met
   * - 5
     - M
     - 7.08
     - 6.73
     - 7.08
     - met

Without mismatch the same run reads 6.72 % (30 Hz) and 6.52 % (120 Hz).
The fitted time scale of the samples spreads from 114.3 to 124.3 s\ :sup:`-1`
on the 30 Hz range and from 477 to 514 s\ :sup:`-1` on the 120 Hz range
(122.3 and 497.5 s\ :sup:`-1` without mismatch). Mismatch thus moves the
centre frequencies by up to 7 %, while the L2 error, which fits the time
scale, stays within 0.5 points of the figure without mismatch. The target also runs the other tt rows that read the
bench: l2_error and function_tt read 6.72 %, and l2_error_cm_shift reads
5.49 and 7.81 % with the input common mode 50 mV below and above vcm.

What the misses show
--------------------

regulation_stability
   Every corner misses, always on cell b2 on the 120 Hz range, with 35.0 to
   44.6 % against 40.3 % at tt. On the 30 Hz range the figure is 19.2 to
   23.2 %, so that range also misses, by up to 3.2 points, at four corners
   (b2 at ff_hot_1v62, ss_rc_low and fs, b4 at sf). This is the miss
   that ``signoff/pending`` already lists for the sign-off corners. The
   loop itself stays damped at every crossing, since a 1 mV step of vc
   overshoots by 0.25 to 0.51 % in bench ``cell_loop``, while the same
   bench's input-step ringing reads 42 to 47 % at 100 mV.
