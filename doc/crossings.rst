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
     - 837e9b3
     - the ``signoff sim`` commands of ``make crossings``, benches
       ``bias``, ``stability`` and ``response``
     - 2026-12-24, 06:49 to 07:46
     - extracted core
     - 57 for the whole target
     - 154.9 for the whole target
   * - S
     - 837e9b3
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
   * - M2
     - 837e9b3
     - ``make l2_mismatch JOBS=2``
     - 2026-12-24, 06:50 to 06:55
     - extracted core
     - 4.7
     - 9.1

Run C was made in an export of commit 837e9b3 (``git archive``) with its
GDS drawn by ``make layout`` at the start of the run. The target's
``signoff sim`` commands ran in three lanes side by side, each with
``-j 1``, so the nine corners took 57 minutes of wall clock where the
target, one corner after the other with ``JOBS=2``, takes about two hours.
One corner of benches ``cell_loop``, ``cell_gm``, ``bias`` and
``stability`` took 22 to 27 minutes, almost all of it in the stability
deck. Benches ``bias`` and ``response`` took 1 to 8 minutes at each review
crossing. ``signoff sim`` labels every whole-filter figure "on the
schematic" and writes ``schematic`` in ``values.csv``, because some of the
bench's cells have no layout. The run folders' ``cells.spice`` show the
extracted replica cell and replica bias in benches ``bias``,
``stability``, ``response``, ``impulse`` and ``range_changes``.

Run R predates the vcgen pull-up, the 13 pF servo integrator, the replica
cell with three copies of M2 a side and R1's current from master units. It
is kept for the range change that it failed, and R2 repeats it.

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
     - 55.2 met (x1, 30 Hz)
     - 51.4 met (x3, 120 Hz)
     - 55.2 met (x3, 30 Hz)
     - 54.9 met (x3, 120 Hz)
     - 52.3 met (x3, 30 Hz)
     - 58.2 met (x1, 120 Hz)
   * - servo_stability (stability), %
     - C
     - at most 20
     - 10.4 met (30 Hz)
     - 0.031 met (30 Hz)
     - 0.022 met (30 Hz)
     - 8.27 met (30 Hz)
     - 8.52 met (30 Hz)
     - 0.046 met (30 Hz)
   * - regulation_stability (stability), %
     - C
     - at most 20
     - 36.1 missed (b4, 120 Hz)
     - 45.2 missed (b2, 120 Hz)
     - 42.2 missed (b2, 120 Hz)
     - 38.7 missed (b2, 120 Hz)
     - 37.4 missed (b2, 120 Hz)
     - 42.4 missed (b2, 120 Hz)
   * - bias_vtune_30 (bias), mV, stretch
     - C
     - at most 200
     - 13.8 met
     - 30.4 met
     - 24.1 met
     - 18.8 met
     - not run
     - not run
   * - bias_vtune_120 (bias), mV, stretch
     - C
     - at most 200
     - 75.4 met
     - 167.3 met
     - 117.3 met
     - 105.0 met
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
     - 24.64 met
     - 39.05 met
     - 22.81 met
   * - fc_120 (response), Hz
     - C
     - 78 to 162
     - 99.76 met
     - 157.3 met
     - 90.55 met
   * - fc_ratio (response)
     - C
     - 3.84 to 4.16
     - 4.049 met
     - 4.029 met
     - 3.970 met
   * - fc_30_cm_shift (response), Hz
     - C
     - 19.5 to 40.5
     - 24.45 met
     - 39.31 met
     - 22.59 met
   * - fc_120_cm_shift (response), Hz
     - C
     - 78 to 162
     - 99.15 met
     - 157.3 met
     - 89.73 met
   * - bias_vtune_30 (bias), mV, stretch
     - C
     - at most 200
     - 17.3 met
     - 29.6 met
     - 15.4 met
   * - bias_vtune_120 (bias), mV, stretch
     - C
     - at most 200
     - 94.8 met
     - 157.1 met
     - 80.8 met

Every run of every bench finished and gave its figures, so no cell of the
tables is a failed run. The limits of the response rows are those of the
locked rows at the sign-off corners.

The servo step moves VTUNE past its final value by 8.3 to 10.4 % on the
30 Hz range at ss_cold_1v98, ff_rc_high and sf, and by less than 0.05 % at
every other corner and on every 120 Hz run. With the 40 pF integrator of
commit 96dd663 the same corners read at most 3.2 %. fs_rc_low sits 3 %
below the top of the 30 Hz window with the input common mode 50 mV high,
close to ff_hot of the sign-off corners.

Bench ``cell_gm`` ran at the four corners of the first group without error,
but no row reads it, so it has no line in the table. It sweeps its own
temperature (0, 27 and 70 C) and holds the drains with ideal sources, so
the crossing of supply and temperature does not reach it. The effective Δ
of both cells is 1.000 within 0.07 %, and the largest cell's gm at 100 mV
over that at 25 mV is 3.75 to 3.82.

The bias bench puts VTUNE on the 120 Hz range at 167.3 mV at ff_hot_1v62,
33 mV below the 200 mV where the input devices leave triode. The ratio of
the two VTUNE values is 4.86 to 5.59 at the first four corners.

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
     - M2
     - 7.07
     - 6.97
     - 7.07
     - met
   * - 2
     - M2
     - 6.68
     - 6.64
     - 6.68
     - met
   * - 3
     - M2
     - 7.14
     - 7.01
     - 7.14
     - met
   * - 4
     - M2
     - 6.76
     - 6.55
     - 6.76
     - met
   * - 5
     - M2
     - 6.89
     - 6.60
     - 6.89
     - met

Without mismatch the same run reads 6.83 % (30 Hz) and 6.62 % (120 Hz).
The fitted time scale of the samples spreads from 117.2 to 128.5 s\ :sup:`-1`
on the 30 Hz range and from 490 to 511 s\ :sup:`-1` on the 120 Hz range
(123.9 and 504.7 s\ :sup:`-1` without mismatch). Mismatch thus moves the
centre frequencies by up to 5 %, while the L2 error, which fits the time
scale, stays within 0.4 points of the figure without mismatch. The target
also runs the other tt rows that read the bench: l2_error and function_tt
read 6.83 %, and l2_error_cm_shift reads 5.55 and 7.96 % with the input
common mode 50 mV below and above vcm. An earlier run of the target on
commit 72f25cc read 6.37 to 7.17 % on the same five samples.

What the misses show
--------------------

regulation_stability
   Every corner misses on the 120 Hz range, with 36.1 to 45.2 % against
   39.8 % at tt, on cell b2 except at ss_cold_1v98 (b4). On the 30 Hz range
   the figure is 19.6 to 23.4 %, so that range also misses, by up to 3.4
   points, at four corners (b2 at ff_hot_1v62, ss_rc_low, sf and fs). This
   is the miss that ``signoff/pending`` already lists for the sign-off
   corners. The loop itself stays damped at every crossing, since a 1 mV
   step of vc overshoots by 0.25 to 0.51 % in bench ``cell_loop``, while the
   same bench's input-step ringing reads 42 to 47 % at 100 mV.
