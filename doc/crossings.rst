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
   * - ff_cold_1v98
     - ff
     - 1.98
     - 0
     - res and cap low
   * - ss_hot_1v62
     - ss
     - 1.62
     - 70
     - res and cap high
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

The runs of this cut come from an export of commit a69c5d9 (``git
archive``) with its GDS drawn by ``make layout``, ngspice 45, one thread
per ngspice process, the replica cell and the replica bias from their
extraction and every other cell from its schematic. The ``signoff sim``
commands of ``make crossings`` ran in four lanes side by side, each with
``-j 2``, from 19:19 UTC on 2026-12-24.

The four supply and temperature crossings (ss_cold_1v98, ff_hot_1v62,
ff_cold_1v98, ss_hot_1v62) ran with ``--samples 2``, which also gives
every bench two mismatch samples at the crossing, not only bench offset.
Those sample runs took most of the lanes' time, and at 20:25 they were
stopped so that the clean-clone run of CI could have the machine. Every
nominal run of every bench at those four crossings had finished, and the
figures below are read from their logs (the ``name = value`` lines that
signoff reads, and the post-processing log of bench impulse). Because the
commands were stopped, they wrote no ``values.csv``, so the table is not
the one that ``aal/crossings.py`` writes. The mismatch samples that had
finished are quoted for bench offset only. The other crossings ran
afterwards with ``--samples 0``; what they gave is in the second table.

Supply and temperature crossings
--------------------------------

Each figure is the worst over both ranges and over the variants that the
rows ask at that crossing (the corner itself, vcm ± 50 mV, 0 C and 70 C at
the crossing's supply, and for start-up 1.62 V and 1.98 V). Note that the
temperature and supply variants run at the crossing's process and
passives, so ss_cold_1v98 at 70 C is ss, 70 C, 1.98 V. Bench supply runs at
1.8 V and 27 C whatever the crossing, as its rows ask, so it only repeats
the process of the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ff_cold_1v98
     - ss_hot_1v62
   * - fc_30 (response), Hz
     - 19.5 to 40.5
     - 21.87 to 23.15
     - 33.98 to 36.09
     - 33.96 to 36.05
     - 21.88 to 23.17
   * - fc_120 (response), Hz
     - 78 to 162
     - 87.71 to 92.98
     - 135.9 to 144.8
     - 135.8 to 144.7
     - 87.81 to 93.10
   * - fc_ratio (response)
     - 3.84 to 4.16
     - 4.011 to 4.016
     - 3.999 to 4.012
     - 3.998 to 4.013
     - 4.013 to 4.018
   * - l2_error (impulse), %
     - at most 15
     - 7.56
     - 8.69
     - 8.68
     - 7.54
   * - startup (startup), ms
     - at most 50
     - 30.11
     - 38.71
     - 30.01
     - 28.96
   * - thd_100mvpp (thd), dB
     - at most -36
     - -75.59
     - -75.18
     - -75.72
     - -78.06
   * - thd_150mvpp (thd), dB, stretch
     - at most -40
     - -69.04
     - -67.62
     - -67.75
     - -72.83
   * - supply_30 and supply_120 (supply), nA
     - 220 and 520
     - 178.6 and 414.0
     - 204.4 and 483.5
     - 204.4 and 483.5
     - 178.6 and 414.0
   * - cmfb_stability (stability), deg
     - at least 45
     - 48.93
     - 50.55
     - 49.10
     - 50.49
   * - servo_stability (stability), %
     - at most 20
     - 0.033
     - 0.010
     - 0.009
     - 0.019
   * - regulation_stability (stability), %, out of reach
     - at most 20
     - 38.58 missed
     - 41.73 missed
     - 34.76 missed
     - 45.06 missed
   * - regulation_phase_margin (cell_pm), deg
     - at least 45
     - 58.98
     - 57.94
     - 59.14
     - 56.59
   * - cell_m4_on (cell_loop), nA
     - at least 0.1
     - 1.553
     - 1.314
     - 1.556
     - 1.316
   * - cell_rout (cell_rout), Gohm
     - at least 400
     - 910.9
     - 1260
     - 860.3
     - 874.8
   * - bias_vtune_30 and bias_vtune_120 (bias), mV, stretch
     - at most 200
     - 15.3 and 82.4
     - 27.1 and 146.7
     - 19.7 and 111.5
     - 23.2 and 110.0

Bench offset ran two mismatch samples at each of these crossings. Their
centre-frequency ratios read 3.952 to 4.094 (ss_cold_1v98), 3.953 to 4.048
(ff_hot_1v62), 3.952 to 4.064 (ff_cold_1v98) and 3.961 to 4.081
(ss_hot_1v62), inside 3.84 to 4.16, and their output offsets 2.7 to 7.0 mV.
Two samples say nothing of a sigma, so the mismatch rows stand on the 30
samples at tt in CI. Bench cell_gm ran only its two mismatch samples here
(no row reads it, so its nominal run is not made), and their figures are
not used.

Every row is met at these crossings but regulation_stability, which is out
of reach as defined and misses the same way at the sign-off corners. The
spread of the centre frequency over all four crossings and their
temperature and common-mode variants is 21.87 to 36.09 Hz and 87.71 to
144.8 Hz, at least 11.9 % inside each window.

Other crossings
---------------

Of the other crossings, only ff_cold_rc_high had finished when this page
was written. Its bench stability was ended by signoff with exit code -9
while the machine also ran the clean-clone CI, so its three rows have no
figure there. The table is the one that ``aal/crossings.py`` writes from
that run's ``values.csv``.

.. code-block:: text

   row                        limit                  ff_cold_rc_high  unit
   bias_vtune_30              at most 200 (stretch)  15.22            mV
   bias_vtune_120             at most 200 (stretch)  84.01            mV
   cell_regulation_overshoot  at most 20 (stretch)   0.3788           %
   cell_rout                  at least 400           1247             Gohm
   cell_m4_on                 at least 0.1           1.556            nA
   regulation_phase_margin    at least 45            58.63            deg
   fc_30_cm_shift             19.5 to 40.5           22.13            Hz
   fc_120_cm_shift            78 to 162              88.93            Hz
   fc_ratio                   3.84 to 4.16           4.02
   fc_30                      19.5 to 40.5           22.13            Hz
   fc_120                     78 to 162              88.96            Hz
   fc_ratio_temperature       3.84 to 4.16           4.02
   fc_30_temperature          19.5 to 40.5           20.75            Hz
   fc_120_temperature         78 to 162              83.33            Hz
   cmfb_stability             at least 45            failed           deg
   servo_stability            at most 20             failed           %
   regulation_stability       at most 20             failed           %

Not run on this cut: ss_rc_low, ff_rc_high, sf, fs, fs_rc_low and
sf_rc_high (their runs had not finished or not started), the stability
bench at ff_cold_rc_high, and ``make spread`` at ss_cold and ff_hot. Their
last figures are those of commit 837e9b3, which no longer describe the
design, so they are not repeated here.

Note that fc_30_temperature at ff_cold_rc_high, 70 C (fast transistors
with high passives) reads 20.75 Hz, the lowest of every run of this cut
and 6.4 % inside the window.

Range changes
-------------

The range changes and the mismatch samples of the impulse response below
were run on commit 837e9b3 of the second cut and were not run again on this
cut.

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
