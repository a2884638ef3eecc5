Verilog-A model
===============

``model/aalwaveletfilter.va`` is a behavioural model of the whole filter for
system simulation. It carries the six states of the orthonormal ladder, the
thirteen Delta-gm cells that couple them and the bias pins, and nothing of the
transistors. OpenVAF compiles it into an OSDI library that ngspice loads
(``make model`` writes ``build/model/aalwaveletfilter.osdi``). Every
parameter comes from simulations of the transistor netlist at one corner, and
the sign-off bench ``model`` checks the model against the transistors at each
corner.

Equations
---------

Each state x\ :sub:`k` is a differential node pair with capacitance
C\ :sub:`k` between its two sides. A cell j that reads the pair (a, b) and
writes the pair (p, n) drives

   i\ :sub:`j` = G\ :sub:`j` · limit(v\ :sub:`ab`, vl\ :sub:`j`) −
   cx\ :sub:`j` · dv\ :sub:`ab`/dt

into p and out of n, so that C\ :sub:`k` dx\ :sub:`k`/dt is the sum of the
currents of the cells that write x\ :sub:`k`. The cells are wired as in
``cells/filter_core.spice``: α\ :sub:`k`\ f from x\ :sub:`k` into
x\ :sub:`k+1`, α\ :sub:`k`\ b from x\ :sub:`k+1` into x\ :sub:`k` inverted,
d from x6 onto itself inverted, and b2 and b4 from the input into x2 and x4
inverted. x6 is the output pair.

The terms of a cell are these:

- G is the current per output side per volt of differential input, as in
  ``tables/ladder.csv``.
- limit() is vl · tanh(v/vl) for a positive vl. A negative vl gives
  \|vl\| · sinh(v/\|vl\|), because b4, whose Δ is far below 1, expands
  rather than compresses (about 1 % at 150 mV).
- cx is the gate-drain charge of the input strings that the drain regulation
  passes on to the output. It works against G, so it reads as 0.5 to 0.6°
  of excess phase at the centre of either range.
- go loads each output side towards vcm.

Each state's common mode is held on vcm by a conductance g_cm (1 µS) that
sees no differential signal. The cmfb loops themselves are not modelled.
vcm is a source of vdd − vcm_drop behind r_vcm, ibias is a resistor
r_ibias to vss that sits at the bias's own ibias voltage at 10 nA, and vdd
draws idd_30 or idd_120. The range pin blends every parameter from its 30 Hz
value (suffix ``_30``) to its 120 Hz value (suffix ``_120``) through
0.5 (1 + tanh((V(range) − vdd/2)/range_width)), with range_width = 20 mV.
The capacitances are written as charges, so a range change keeps each
node's charge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Model
   * - inp, inn
     - read by b2 and b4 only, no current
   * - outp, outn
     - state x6
   * - vcm
     - vdd − vcm_drop behind r_vcm
   * - ibias
     - r_ibias to vss
   * - range
     - blends the parameter sets, no current
   * - vdd, vss
     - idd_30 or idd_120 from vdd to vss

Characterisation
----------------

The bench ``model`` in ``signoff/aalwaveletfilter.toml`` runs
``python3 -m aal.model`` once per corner. It includes the corner's models
and the netlist of the leaf cells that signoff hands it, with the drawn
replica cell and replica bias extracted, and runs three transistor decks:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it gives the model
   * - ``benches/model_cells.sp``
     - The bias chain (replica_bias, replica_cell, range_divider, vcgen) and
       all thirteen cells, their outputs held at a copy of vcm. On each
       range: G and cx from an ac point at 28.5 or 114 Hz, go from 1 V
       across the outputs, r_vcm, and a dc sweep of the input from 0 to
       0.3 V for vl, which is about the swing of the states at 300 mVpp in.
   * - ``benches/model_nodes.sp``
     - The whole filter on each range: idd and vcm at its operating point,
       and the 6 × 6 impedance matrix of the state nodes, one differential
       test current at a time.
   * - ``benches/response.sp``
     - The transistor centre frequencies, unchanged from the bench
       ``response``.

We take C\ :sub:`k` from the impedance matrix rather than from the MIM sides,
because it must hold the gate capacitance of the strings that read the node,
the cmfb lead capacitors and the wiring too. Inverting the matrix gives the
node admittances, and C\ :sub:`k` is the imaginary part of the diagonal over
ω. For example, at tt on the 30 Hz range x1 reads 12.90 pF, against 10.91 pF
of MIM and 12.87 pF that the synthesis planned. On x6 the d cell's cx shows
on the diagonal with a negative sign, so the bench adds it back, and the
bench's 1 pF load per side is left out of the deck, since every bench adds
its own. The off-diagonal terms give the couplings in place, which agree
with the cells' G on their own within 0.4 % at every corner (figure
in_situ_g_error_pct).

The fit of vl takes off each cell's output current at zero input first, since
the model has no cell offsets. A cell that is straight over the sweep gets
vl = 1000 V.

The parameters go to ``model_parameters.spice`` (a ``.model`` card) and
``model_parameters.json`` in the run folder. The bench then compiles the model
and runs ``benches/response.sp`` and ``benches/impulse.sp`` on it, with
``benches/model_fixture.spice`` in place of the transistor fixture, and the
impulse records are fitted by ``aal/impulse_fit.py`` as for the transistors.
The defaults in the Verilog-A file are the typical corner's.

Results
-------

Figures from ``signoff sim signoff/aalwaveletfilter.toml model --corner C``
at each corner, on the working tree of this cut, all from the model except the
transistor centre frequencies beside them. Rows model_fc (at most 5 %) and
model_l2_error (at most 15 %) judge them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fc, 30 Hz range, model / transistors (Hz)
     - 28.43 / 28.38
     - 19.71 / 19.68
     - 38.40 / 38.33
   * - fc, 120 Hz range, model / transistors (Hz)
     - 113.75 / 113.39
     - 79.03 / 78.79
     - 153.53 / 153.04
   * - fc_error_pct, worse range
     - 0.32
     - 0.30
     - 0.32
   * - l2_error_pct, 30 / 120 Hz range
     - 6.70 / 6.45
     - 7.86 / 8.58
     - 7.97 / 5.28
   * - idd of the vdd pin, 30 / 120 Hz range (nA)
     - 178.8 / 430.2
     - 161.9 / 384.7
     - 206.7 / 492.6
   * - VTUNE, 30 / 120 Hz range (mV)
     - 22.0 / 111.9
     - 17.0 / 80.3
     - 31.7 / 171.9
   * - vcm (V)
     - 1.059
     - 0.744
     - 1.395
   * - in_situ_g_error_pct
     - 0.28
     - 0.24
     - 0.36
   * - CPU time of the bench (s)
     - 93 to 134
     - 96
     - 116

The CPU time moves with the load of the machine. About a third of it is the
transistor response deck, and the cells and nodes decks take about 40 s each.

Distortion against amplitude
----------------------------

``make model_thd`` drives the model with a tone at 30 Hz on the 30 Hz range
and 120 Hz on the 120 Hz range, runs ten periods at 2000 points a period and
takes harmonics 2 to 10 of the last two. Figures from the model, with the
parameters of the corner named (``make model_thd MODEL_CORNER=C``).

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - tt, 30 Hz (dB)
     - tt, 120 Hz (dB)
     - ss_cold, 30 Hz (dB)
     - ss_cold, 120 Hz (dB)
     - ff_hot, 30 Hz (dB)
     - ff_hot, 120 Hz (dB)
   * - 20
     - −101.6
     - −92.5
     - −98.9
     - −94.6
     - −116.7
     - −91.0
   * - 50
     - −85.7
     - −76.6
     - −83.1
     - −78.7
     - −100.5
     - −75.1
   * - 100
     - −73.7
     - −64.5
     - −71.0
     - −66.7
     - −88.4
     - −63.1
   * - 150
     - −66.6
     - −57.5
     - −64.0
     - −59.7
     - −81.3
     - −56.0
   * - 200
     - −61.7
     - −52.6
     - −59.1
     - −54.8
     - −76.3
     - −51.0
   * - 300
     - −54.7
     - −45.7
     - −52.1
     - −47.9
     - −69.3
     - −44.0

The third harmonic rises as the square of the amplitude, as a cubic limit
should. Note that the model reads far more distortion than the transistors.
At tt, 100 mVpp on the 30 Hz range, the model gives −73.7 dB, while a
transistor run of the same tone and the same analysis (a one-off deck at tt,
13 CPU minutes) gives −92.1 dB, as the bench ``thd`` does. The cells are not the cause: a cell of the cells deck
driven at 30 Hz with 0.2 V reads −65.8 dB of third harmonic, and its dc
sweep predicts −66.4 dB. A first-order estimate of the ladder with the
model's own parameters gives −70.6 dB, so the model is consistent with its
cells. The distortion of the α cells dominates it; with b2 and b4 made
straight it does not move. How the transistor ladder cancels about 18 dB of
its cells' distortion is not found yet, so the model's THD is a pessimistic
bound and should not stand in for the transistor rows.

Electrogram-like pulse train
----------------------------

``make model_pulses`` feeds ``tests/cases/egm_pulse_train.txt``, which
``python3 -m aal.model_runs egm`` writes with a fixed seed: 10 s of beats at
0.8 s ± 5 %, each an atrial deflection of 20 mVpp, a biphasic ventricular
deflection of 120 mVpp and a slow repolarisation wave, one wider ectopic beat
of 200 mVpp and a 0.3 Hz baseline wander. The output is compared with
g · H(s/k) of the same input, with k and g fitted as for the impulse
response. Figures from the model, tt parameters:

.. list-table::
   :header-rows: 1

   * - Range
     - L2 error against H(s) (%)
     - Fitted k (1/s)
     - Fitted gain
     - Peak output (mV)
   * - 30 Hz
     - 4.56
     - 120.2
     - 0.746
     - 94.4
   * - 120 Hz
     - 1.08
     - 489.8
     - 0.719
     - 39.5

The fitted gain is near 0.74 because H(s) peaks at 1.36, while the filter is
scaled to 0 dB at its peak.

Range change
------------

``make model_range_change`` runs 3 s of the same pulse train and holds the
range pin high from 1 s to 2 s, with 10 µs edges. Figures from the model, tt
parameters: the peak output is 52.4 mV before, 39.5 mV on the 120 Hz range
and 52.4 mV after, so the 30 Hz range returns to where it was. The model
changes G at the pin's edge. In the transistors VTUNE has to settle through
the replica servo, which takes 4 to 18 ms in the bias blocks alone
(``doc/design_notes.rst``), so the model shows no settling and is not fit to
judge the range change itself.

Plots of each run are written to ``build/model_runs/CORNER/``; each names the
make target and the corner in its title and says it comes from the model.

What the model leaves out
-------------------------

- the cmfb loops and every common-mode dynamic, including the start-up latch;
- the replica servo, so a range change or a step of ibias acts at once;
- offsets and mismatch, so it has no output offset and no spread of the
  centre frequency;
- noise;
- any change of the parameters with supply or temperature within one
  parameter set. A corner needs its own run of the bench.

Fault
-----

``tests/faults/deltagm_d_string_width.patch`` draws string D of every cell at
the width of its strings A and B instead of that of string C, in
``aal/synth.py`` and in the netlist it writes. Only b4 has the two widths
apart, so only b4 changes. Its G rises from 0.45 to 1.46 nA/V (tt, 30 Hz
range) and the model's impulse-response L2 error rises from 6.7 % to 31.3 %,
so row model_l2_error fails. The centre frequency moves to 23.2 Hz, which is
still inside the window of row fc_30, and the model still follows the
transistors within 1.7 %, so row model_fc passes.

At ss_cold the patched filter is far from the nodesets of the present design,
and its operating point fell back to a transient that ended with 480 uA
flowing back into the supply. The bench now solves a deck again without its
nodesets whenever an operating point needs the transient fallback. Without
them the patched filter converges through gmin stepping at 156 and 392 nA,
and model_l2_error reads 33.9 % (bench ``model``, ss_cold, in an export of
commit 647ca77 with the patch applied, extracted replica bias and cell).
That run took about 10 minutes, because every ac analysis of the deck solves
its operating point again.
