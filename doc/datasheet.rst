aalwaveletfilter datasheet
==========================

aalwaveletfilter is a sixth-order gm-C filter on SKY130 whose impulse
response is the first derivative of a Gaussian (gauss1). Its output is the
wavelet transform of an intracardiac electrogram at one scale, centred at
30 Hz or at 120 Hz as the range pin selects. The filter is fully
differential. Every transconductor is a Delta-gm cell with its input devices
in strong-inversion triode, and one tuning voltage, VTUNE, sets all of them.
A replica cell servoes VTUNE so that its transconductance tracks a
res_high_po resistor that carries a copy of the reference current, and a
res_high_po divider scales VTUNE by four between the ranges.

Function
--------

The filter realises the L2 approximation of the gauss1 wavelet

   H(s) = (0.16 s\ :sup:`4` − 8.32 s\ :sup:`3` + 6.64 s\ :sup:`2` − 139 s) /
   (s\ :sup:`6` + 5.9 s\ :sup:`5` + 30.5 s\ :sup:`4` + 83.1 s\ :sup:`3` +
   163 s\ :sup:`2` + 176 s + 93.3),

frequency-scaled to each range, as an orthonormal ladder of six
differential states (x1 to x6). The input enters at x2 and x4 and the output
is x6. The design notes (``doc/design_notes.rst``) explain the cells and the
choices behind them, and ``doc/model.rst`` the Verilog-A model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - in
     - differential input, gates only, common mode vcm ± 50 mV
   * - outp, outn
     - out
     - state x6, at most 1 pF per side and no DC load
   * - vcm
     - out
     - common-mode reference for the source that drives inp and inn
   * - ibias
     - in
     - 10 nA reference current into the master NMOS diode, from a source at
       vdd
   * - range
     - in
     - 0 selects the 30 Hz range and 1 the 120 Hz range, CMOS levels

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - reference current
     - 10 nA
   * - source impedance at inp and inn
     - 100 kΩ per side in every testbench
   * - load at outp and outn
     - 1 pF per side in every testbench

The sign-off corners are tt (1.8 V, 27 C), ss_cold (slow transistors,
1.62 V, 0 C, high resistance and capacitance) and ff_hot (fast transistors,
1.98 V, 70 C, low resistance and capacitance). Offsets are untrimmed.

Performance
-----------

The table below is from the clean-clone ``.ci/run`` of commit 73017fe,
written by ``make results`` from that run's ``spec/values.csv``. Each
corner column holds the value nearest the limit over that corner's runs,
which includes the input common mode at vcm ± 50 mV where a row asks for
it. Mismatch rows give their statistic over 30 fixed-seed samples at tt,
and the fc_30_mismatch and fc_120_mismatch rows the sample nearest the
window's edge. "schematic" marks a bench in which at least one cell runs
from its schematic. Every bench that uses the replica cell or the replica
bias simulates them from their extraction, and "extracted" marks
core_gm_ratio, which runs on the drawn core alone.

In the same run (bench ``supply``, schematic with the extracted core) the
filter draws 188.8 nA on the 30 Hz range at 1.8 V and 27 C (tt), which is
340 nW against the 400 nW of the specification. At ff it draws 205.2 nA on
that range and 484.5 nA on the 120 Hz range, within the limits of 220 and
520 nA. The 30 Hz figure is above the 200 nA that the plan budgets at 1.8 V
and 27 C. Of it the stacks take 87.9 nA and vcgen 41.9 nA.

.. include:: results.rst

Start-up is the time from the start of the supply ramp until VTUNE, vcm and
every integrator common mode are within 2 % of their final values and every
state common mode is within 100 mV of vcm, worse of the two ranges, with
every node at 0 V at the start. The table's start-up figures come from the
supply stepped from 0 V in 1 ns with ibias present (bench ``startup`` of
the same run, schematic with the extracted core): 34.76 ms at tt,
33.05 ms at ss_cold (41.22 ms at 1.98 V) and 44.14 ms at ff_hot (35.62 ms
at 1.62 V). At ff_hot the 30 Hz range settles last, on VTUNE, and the
120 Hz range by 37.21 ms. Halving the bench's 20 us time step moves the ff_hot figure by
0.026 ms (row startup_step). With ibias rising with the supply,
``make power_up`` on the cells of commit bf0796c read 33.1 to 33.6 ms at
ss_cold for 10 us and 1 ms ramps and 46.2 to 48.5 ms at ff_hot for 10 us
ramps, with the input common mode at vcm and vcm ± 50 mV; those runs used
the bench's former 50 us step and ngspice's default reltol, which move the
ff_hot figure by milliseconds, and were not run again. Ramps of 1 ms at tt
and ff_hot and of 10 ms were not simulated to the end.

Curves
------

The curves come from ``make plots``, which runs benches ``response`` and
``impulse`` at tt on commit 73017fe (schematic, with the extracted core).
The impulse plot compares the output with H(s) at the best-fit time scale
and gain.

.. image:: response.png

.. image:: impulse.png

Layout
------

The replica cell and the replica bias are drawn by ``layout/draw_core.py``.
The replica cell covers 364 by 463 um (0.169 mm\ :sup:`2`) and the replica
bias 565 by 413 um (0.233 mm\ :sup:`2`), as ``make layout`` prints them.
They are clean in Magic's and KLayout's DRC and match their schematics in
netgen, and every whole-filter testbench simulates them from their
extraction (capacitance only). The rest of the filter is simulated from its
schematic with estimated wire loads.

.. image:: layout.png

Open items
----------

One row of the specification, regulation_stability, and the project's row
fc_ratio_mismatch are not met. They stand in ``signoff/pending`` with
their reasons and the attempts made.

fc_ratio_mismatch
   The ratio of the centre frequencies spreads by 1.665 % sigma over mean in
   30 mismatch samples at tt, against 1.3 % (bench ``offset``, clean-clone
   run of commit 73017fe).

regulation_stability
   After the 100 us input ramp of the stability bench the drain of cell b2
   or b4 swings 35.8 to 55.4 % past its final value on the 120 Hz range,
   against 20 % (bench ``stability``, clean-clone run of commit 73017fe).
   A 1 mV step of vc overshoots by under 1 %, so the drain loops
   themselves are damped. The swing is the loop giving back, after
   the ramp, the gate-drain feedthrough of the input strings that it
   integrated during the ramp, and it grows as the input edge slows.

The review of the bias change (``doc/design_review.rst``) found two faults
at crossings of the specification's ranges that the sign-off corners do not
reach. Both are fixed in the drawn core, and their crossings are part of
``make crossings``.

The long sweeps outside CI (crossings of supply, temperature and process,
range changes and the L2 error of mismatch samples) are described in
``doc/crossings.rst``.
