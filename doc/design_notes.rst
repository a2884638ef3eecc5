Design notes
============

Each entry is a failure met while designing the filter, with its cause and
the fix taken. Figures name the bench and corner that showed them; all come
from schematic simulations in ngspice with the kit's models.

Kit and simulator
-----------------

pfet_01v8_lvt refused near a bin edge
   At ff, a pfet_01v8_lvt of L = 20 um and W = 0.545 or 0.55 um aborts with
   "Pclm is not positive", and at ss, 0 C so do pfet_01v8 of L = 20 um with
   W = 0.42 and 1 um. The synthesis draws the input devices only inside
   0.42 to 0.54, 0.56 to 0.99 and 1.01 to 2.99 um, and the cmfb tails use
   W = 2 um.

Threshold of the long lvt devices
   The plan assumed an lvt threshold of about 0.25 V at ff_hot. The input
   stacks (7 x 20 um) have a threshold of 0.57 V at tt, 27 C by the square
   root of the saturated current, and 0.68 V by extrapolating the triode
   current at its steepest point. The device tables now give V\ :sub:`GO`
   from the saturated threshold, which is also the threshold of the vcm
   diode, so that the synthesis sizes the cells at the bias they run at.

Output resistance and gmin
   ngspice puts a conductance of 1e-12 S across every junction by default,
   which reads the cell's output resistance as about 330 GΩ instead of more
   than 640 GΩ (bench ``cell_rout``, ff_hot). The configuration sets
   gmin = 1e-15 for every simulation.

Delta-gm cell
-------------

M2 transcapacitance
   With M2 of 1500 um\ :sup:`2` as planned, the model's source-to-drain
   transcapacitance of about 0.2 fF/um\ :sup:`2` puts a right-half-plane
   zero near 3e4 rad/s at 0.4 nA, and the largest cell's loop oscillated in
   transient on the 120 Hz range. M2 is now 200 um\ :sup:`2` (w = 20, l = 10).

Regulation matching against loop speed
   The drain-to-drain VDS mismatch of one cell is about 1.5 mV sigma (30
   samples, tt, bench ``mismatch`` of the cell), against the plan's
   0.15 mV. At a fixed loop speed the matching area of M2 and the mirror is
   bounded by their capacitance, so sigma squared scales as 1/I\ :sub:`reg`
   and the plan's figure would need about 40 times the current. At the
   filter output this gives 109 mV sigma on the 30 Hz range and 31 mV on
   the 120 Hz range (30 samples at tt, bench ``offset``), against 30 mV.
   The same offsets move the states' operating points by up to 300 mV, and
   the 30 Hz centre frequency then leaves its row's window in 20 of the 30
   samples (median 34.3 Hz). Both stand open in ``signoff/pending``; the
   fix has to lower the drain mismatch or raise Δ in the α cells.

Delta across corners
   The effective Δ of a cell moves with the process corner: a drawn Δ of 1
   reads 1.09, 1.20 and 1.02 at tt, ss_cold and ff_hot, and a drawn Δ of
   0.19 reads 0.22, 0.27 and 0.19 (bench ``cell_gm``). The replica servo
   sets the absolute gm, not Δ, so this shows as coefficient error at the
   corners.

Bias
----

vcgen drain source in triode
   vcgen's replica drain was first fed from a vbp unit, which with only
   VTUNE across it ran in triode (0.31 nA instead of 0.43 nA), so the
   replica drain did not track the cells. vcgen now copies the cell's whole
   regulation loop and feeds its drain from a separate wide source.

Slew-assist thresholds
   The first slew-assist comparators were referred to the tail current. Long
   NMOS devices carry about a third more current at 1 V than at 0.45 V, so
   both 20 nA assist paths stayed half on and wasted 52 nA. The comparators
   now weigh the two sides of the pair against each other at a 1.5 ratio.

Replica input common mode
   The replica's inputs first sat 15 mV above vcm, which moved the gm ratio of
   the two ranges to 4.15 at tt and 4.24 at ff_hot, because triode gm depends
   on V\ :sub:`GO`. Six level-shift source devices under R1 instead of four
   centre the replica on vcm.

Short bias sources
   pfet_01v8 sources of l = 2 um on vbp carried five times the current of the
   l = 20 um unit they were meant to copy. Every source on vbp is now a copy
   of the unit.

vc high at power-up
   With vc too high at power-up, vcgen saw only VTUNE (at most 20 mV on the
   30 Hz range) as its error and vc stayed high for 30 ms at ss_cold. A start
   path now senses the replica's M4 gate at vdd and pulls vc down with 20 nA.

Replica current into the servo node
   At power-up the replica drove tens of nA into its output, which rose to
   1.5 V and held VTUNE near zero for more than 100 ms. A 20 nA reset of that
   node while the vbp assist runs, and a clamp at the VTUNE limit, fix it.

Servo ringing
   With a 20 pF integrator and the slow vcgen pole the servo rang near
   30 Hz. The integrator is 40 pF, a third of it to vdd.

vbp slewing
   vbp carries about 180 pF of gates and slewed for tens of milliseconds from
   a 0.43 nA diode. A copy of the diode compared against 0.9 of its current
   switches 20 nA onto vbp until it is in place.

vcm and V\ :sub:`GO`
   The vcm diode first ran at 1.18 nA, which put the input devices at
   V\ :sub:`SG` = 0.64 V, only 0.07 V above the saturated threshold and so
   not in strong inversion. 1.5 nA more through the diode brings
   V\ :sub:`GO` to about 0.2 V (vcm = 1.02 V at tt).

Common-mode feedback
--------------------

Mirror output on vcmfb
   The sink gates on one vcmfb line add up to 5 to 12 pF. A cmfb whose
   output is a diode-connected mirror would have needed more than 40 nA to
   keep that pole above the node's crossover. The cmfb is an integrating
   amplifier instead, with the sink gates as its capacitor, and a
   0.88 pF lead capacitor from each state node to vcmfb sets the margin.

First cmfb sizing
   Tails of 0.19 nA with 0.75 pF lead capacitors gave 37 to 44° on the
   30 Hz range with 2 nA and 3 pF a side. Halving the tail current and
   raising the capacitors to 0.88 pF gave at least 57° on the stand-in.

Neighbouring nodes in the common-mode loop
   The cmfb stand-in benches had no neighbouring nodes. In the filter the
   cells are pseudo-differential, so their common-mode transconductance
   (about 2(2+Δ)/Δ times G) closes a positive loop between each pair of
   neighbouring nodes. With 0.88 pF lead capacitors the split of the node
   common mode onto the sink gates (about 0.15) could not overcome it on the
   120 Hz range: nodes 2 to 4 read -47 to -62° (bench ``stability``, tt) and
   the common modes oscillated near 400 Hz, then the output too. The lead
   capacitors are now 2.5 pF, which gives at least 69.6° on every node, both
   ranges, tt, ss_cold and ff_hot, and the synthesis counts them in C\ :sub:`n`.

Phase margin alone hides this loop
   The loop phase passes 180° at a few hundred Hz while the gain is still
   above 0 dB, so the loop is only conditionally stable. At 1.7 pF the bench
   still read 47 to 58° with the gain at that point down to -0.1 dB. At
   2.5 pF the gain there is at least 7.2 dB (ff_hot, 120 Hz).

Start-up latch of the state common modes
   The start-up bench read 16 to 47 ms at every corner (clean-clone run of
   commit 837e9b3) while the filter, powered up from 0 V, latched. With ``uic`` ngspice starts each node at its nodeset
   value, not at 0 V (a two-node RC deck with a nodeset of 1 V starts at
   0.99999 V), so every ramp of the bench began near the working state. The
   nodesets are now scaled by ``guess_on``, which the start-up deck sets to 0
   before its transients.

   From 0 V (copies of the start-up deck in plain ngspice on the cells of
   commit bb0b0ff, schematic with the extracted core, 10 us supply ramp,
   ibias rising with the supply) the 120 Hz range was still outside 2 % at
   51 ms at tt and ss_cold, with L2 errors of 19.7 % (tt) and 210 %
   (ss_cold) for a pulse at 52 ms. At ff_hot with the inputs 50 mV above
   vcm (1 ms ramp, ibias from t = 0) the state common modes were latched
   until about 50 ms. Probes at ss_cold on the 120 Hz range showed the
   order: vbn settles at about 8 ms, vbp at 9 ms,
   vbnc at 12 ms, and vbcm, the gate line of the twelve cmfb tails (about
   20 pF), comes down from vdd at about 33 mV/ms for about 35 ms, because only
   its 0.5 nA diode pulls it. Until then the cmfb tails are off and the state
   nodes sit at the rails in an alternating pattern, odd nodes low and even
   nodes high, held there by the common-mode coupling of neighbouring cells
   (Neighbouring nodes in the common-mode loop). Once the tails conduct, each
   node returns at about its tail current over its lead capacitors, 27 to
   36 mV/ms with 0.09 nA tails.

   The fix is in the bias: while a copy of the vbcm diode conducts under half
   of the diode's current, a 20 nA path pulls vbcm down, as the vbp and vbnc
   start-up paths do for their lines. The cmfb tails are five vbcm units in
   series in place of eight (0.14 nA in place of 0.09 nA), which shortens the
   return of a railed node. The cmfb loops keep 49.2, 48.7 and 48.4 degrees
   of phase margin at tt, ss_cold and ff_hot, and at least 8.78, 10.96 and
   3.87 dB of loop gain where the phase crosses 180 degrees (bench
   ``stability``, clean-clone run of commit bf0796c, schematic with the
   extracted core).

   ``make power_up`` (benches/power_up.toml) powers the filter up from 0 V
   with ibias rising with the supply and then fits the impulse response of a
   pulse at 52 ms. Its runs on the cells and deck of commit bf0796c
   (``signoff sim``, schematic with the extracted core), worse range:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ramp
        - Input common mode
        - Start-up (ms)
        - L2 error (%)
      * - ss_cold
        - 10 us
        - vcm - 50 mV, vcm, vcm + 50 mV
        - 33.07, 33.09, 33.14
        - 7.58, 7.52, 7.29
      * - ss_cold
        - 1 ms
        - vcm - 50 mV, vcm + 50 mV
        - 33.62, 33.60
        - 7.58, 7.26
      * - ff_hot
        - 10 us
        - vcm - 50 mV, vcm, vcm + 50 mV
        - 47.24, 46.17, 48.48
        - 8.66, 8.83, 8.80
      * - tt
        - 10 us
        - vcm - 50 mV, vcm, vcm + 50 mV
        - not finished in 90 minutes
        - not read
      * - ff_hot
        - 1 ms
        - vcm + 50 mV
        - not finished in 90 minutes
        - not read
      * - ss_cold
        - 10 ms
        - vcm
        - not finished in 90 minutes
        - not read

   The other combinations of the target were not run (signoff/pending). The
   120 Hz range settles at 31.9 to 37.4 ms in every run that finished. At
   ff_hot the 30 Hz range is last, because of VTUNE: after a 1 ns supply
   step (bench ``startup``, ff_hot) it falls from 31.6 mV at 10 ms to 5.1 mV
   at 20 ms and then approaches its final 23.1 mV from below with a time
   constant of about 8 ms (a plain ngspice copy of the deck of the
   clean-clone run of commit bf0796c). When it enters its 2 % band depends
   on the simulator's tolerance (Benches, "Start-up time read finer than
   the simulator's tolerance"). The runs in the table used the deck's
   former 50 us largest step and ngspice's default reltol, and were not
   run again with the present deck.

   The transient from 0 V is slow to simulate while vdd is below about
   0.5 V: at tt ngspice takes steps of about 1 ns with some 20 Newton
   iterations each (5 ns of the ramp took 15 s of analysis), so a 1 ms ramp
   did not finish its first range in 45 minutes. ss_cold runs much faster
   (a 1 ms ramp with both ranges and their impulse records in about
   14 minutes); the cause of the difference was not found. Runs with itl4 =
   100, Gear integration, gmin = 1e-12 or vntol = 1e-5 were stopped before
   they reached 3 us of the ramp, so none of them was shown to help. Bench
   ``startup`` therefore steps the supply from 0 V in 1 ns, and the ramps run
   in ``make power_up``.

   Tried and not taken, each in a copy of the cells on the same power-up
   (extracted core, 10 us ramp): class-AB cmfb tails that add current when a
   node is far from vcm missed their ratio with short reference devices and
   left x2 and x3 stuck high; with unit-matched comparators and a 20 times
   sense copy they held a limit cycle of about 0.1 V with a 24 ms period at
   ss_cold; with only the upward boost they wound vcmfb to 1 V while the
   cascodes were still off. The vbcm assist alone read 42.3 ms at tt on the
   120 Hz range, about 62 ms at ss_cold, and at ff_hot with the inputs 50 mV
   above vcm it had not settled.

Second cut
----------

The second cut was driven by mismatch. Every figure below is from the
schematic, and the one-cell figures come from benches ``cell_*`` with the
cell's bias held by the bench fixture.

Trade study of the regulation loop
   Each option was run on the smallest α cell (wa = wc = 0.42 um,
   l = 160 um) at tt, 30 samples of bench ``cell_mismatch``. δ is the
   drain-to-drain regulation mismatch and the offset is the input-referred
   offset of the cell, both as sigma.

   .. list-table::
      :header-rows: 1

      * - Option
        - δ (mV)
        - Offset (mV)
        - Regulation current per side (nA)
      * - First cut: M2 of 200 um\ :sup:`2` into a small NMOS mirror
        - about 1.5
        - not run at Δ = 1
        - 0.8
      * - M2 of 500 um\ :sup:`2` set by a 1000 um\ :sup:`2` sink, NMOS
          common-source second stage
        - 0.259 and 0.360 (two draws)
        - 10.2 (second draw)
        - 1.0
      * - M2 of 1000 um\ :sup:`2`, same sink and second stage (kept)
        - 0.264
        - 7.77
        - 1.0

   Any change to the device list reshuffles the mismatch draws, which is why
   the 500 um\ :sup:`2` option gave two figures. The node table of the
   synthesis (``tables/ladder.csv``) gives the MIM share of every node, the
   cmfb lead capacitors included: 52 % on x6, which carries the 1 pF output
   load, and 72 to 95 % on x1 to x5.

Miller compensation of the two-stage regulation
   A Miller capacitor across the second stage put a right-half-plane zero at
   gm6/Cc next to crossover, because both stages run near 0.5 nA. The margin
   was 24° at 25 mV and −94° at 100 mV on the largest cell (tt, loop-gain
   copy of the cell). A MOS capacitor of about 3.7 pF from the drain onto
   M2's drain node puts a left-half-plane zero below crossover instead, for
   56 to 71° on both cells, both ranges, at tt, ss_cold and ff_hot.

M2 transcapacitance
   M2's source-to-drain transcapacitance (0.16 pF at 1000 um\ :sup:`2`) is
   swamped by that capacitor. Cancelling or doubling it in the model moves
   the margin by at most 0.5° on the largest cell on both ranges (tt).
   Without the capacitor the loop is unstable.

Leakage of the compensation capacitor
   An NMOS capacitor with its source and drain on M2's drain node leaked
   5 pA of junction current into that node at 70 C, which moved the drains
   by 0.3 mV at ff_hot. The capacitor is now a PMOS device with its gate on
   that node and its junctions on the regulated drain.

Output resistance at 100 mV
   With 1600 um\ :sup:`2` sinks the first cascodes left the sink about
   0.09 V of headroom at 27 nA, and the output resistance was 315 to
   323 GΩ at 70 C (bench ``cell_rout``, tt) against 400 GΩ. A cascode of
   four w = 20, l = 20 um segments gives 417 to 658 GΩ at 70 C (tt, ss_cold,
   ff_hot).

Input-step ringing
   The 20 mV input step with 100 us edges reads 22 to 60 % of "ringing" on
   the drain (bench ``cell_loop``, every corner), while a step of vc
   overshoots by under 1 %. It is the loop's response to the gate-drain
   feedthrough of the input strings during the ramp. Slower loops and Miller
   variants did not lower it.

   The figure grows as the input edge slows, which a ringing loop would not
   do. With a VTUNE of 100 mV the worse of cells d and α1f reads 17 % with
   10 us edges, 44 % with 100 us and 83 % with 1 ms (deck of bench
   ``cell_loop`` with its edge changed, tt, schematic). With 100 us edges the drain dips about
   110 uV during the ramp and rises about 40 uV past its final value after
   it, and with 1 ms edges both excursions are tiny and nearly equal. The
   drain ends where it started, because the loop's DC gain is high. The
   feedthrough current lasts as long as the ramp, and the loop, which
   integrates its error through the compensation zero, gives back after the
   ramp the charge that it took during it. Such a response has zero area, so
   the swing past the final value tends to the main excursion as the edge
   slows. Cancelling the feedthrough with dummy strings driven in
   antiphase was considered and not tried, because it adds input
   capacitance to every state node and needs a drawn match of its own.

Ideal common-mode loop in cell_rout
   With a gain of 1e10 the operating point at ff_hot, 70 C and 25 mV fell
   back to a transient and settled with the sinks pulling 1.7 uA
   (0.14 GΩ). A gain of 1e9 converges at every corner.

Replica drains against the cells' drains
   The replica must hold its drains at exactly the cells' VDS, because a
   1 mV difference is 5 % of gm on the 30 Hz range and 1 % on the 120 Hz
   range. An M2 and M2 sink of the cells' W/L but other shapes (one
   w = 100, l = 40 device, a sink of w = 10 segments) moved the ratio of the
   centre frequencies to 3.85 (bench ``response``, tt), and a series-parallel
   array of the cells' devices moved it to 4.11. The replica's M2 and sink
   are now exact parallel copies of the cells' own, the drains agree within
   2 uV, and the ratio is 3.9985 at tt.

Test cell loading vcm
   The first core bench held the test cell's outputs at vcm itself, so the
   cell's output current flowed into the vcm diode, vcm rose to 1.32 V and
   the test cell's M4 turned off. Its gm_ratio read 1.2 to 22. The outputs
   are now held at a buffered copy of vcm (4.05 at tt, schematic).

Centre frequency after the second cut
   With the node capacitors sized as in the first cut the filter peaked at
   25.15 Hz for a 28.5 Hz design (bench ``response``, tt), so the synthesis
   factor on the node capacitance was lowered by 25.15/28.5.

Sink gate area on vcmfb
   The first second-cut sinks were 1600 um\ :sup:`2` each for 0.4 %
   matching. That put four times the first cut's gate area on every vcmfb
   line, so the lead capacitors divided the node's common mode onto the sink
   gates four times more weakly. The cmfb loops of x2 to x4 read −16 to
   −74° (bench ``stability``, tt) and the state common modes did not settle
   after the supply ramp (bench ``startup``, ff_hot, both ranges, 60 ms).
   The sinks are back to 400 um\ :sup:`2` (four w = 5, l = 20 um segments),
   which costs about 1 mV of cell offset, and the loops read 37 to 82°
   (same bench).

Output resistance with the smaller sink
   With the 400 um\ :sup:`2` sink the output resistance at 70 C on the
   120 Hz range is 566 and 572 GΩ at tt and ff_hot but 314 GΩ at ss_cold
   (bench ``cell_rout``), against 400 GΩ. A sink of w = 10, l = 40 um and
   one of w = 5, l = 80 um gave the same 314 GΩ there, so the sink length
   is not what limits it.

Drawn M2 in halves
   The replica's w = 50 um M2 devices were first drawn as two parallel
   halves of w = 25 um. LVS merges them within 1 %, but the extracted
   gm_ratio rose to 4.156 at tt and 4.166 at ss_cold (bench ``core``),
   and a schematic with w = 25 um halves gave the same, so the halves are
   not a faithful copy of the cells' M2. M2 is drawn whole, with tap columns
   between the devices for latch-up.

Replica offset over V\ :sub:`R`
   The replica's output is the difference of two drain currents of 3.2 and
   3.7 nA, while across V\ :sub:`R` = 100 mV it delivers only 0.49 nA (tt).
   An error in either drain current is therefore about seven times larger
   in the output, and row ``replica_offset`` read 5.25 % sigma over mean
   against 5 % (bench ``cell_mismatch``, tt, extracted replica). We split it
   with a linear budget on a copy of that bench: a 0 V source in every
   gate, each one's effect on the output times the kit's threshold sigma of
   its device. It predicts 5.0 % (the schematic reads 4.88 %), shared as
   follows:

   .. list-table::
      :header-rows: 1

      * - Devices
        - Share of the variance
      * - M2, two of the cells' devices a side
        - 60 %
      * - M2 sinks, two of the cells' strings a side
        - 33 %
      * - output sinks and cascodes
        - 3 %
      * - input strings
        - 2 %
      * - the bench fixture's vc copy
        - 2 %

   M2 and its sink set the drain voltage, and every mV there moves a side's
   current by 3 %. The sinks also put their own current error straight into
   the output, because M2's current is taken from the drain. Only exact
   copies keep the drains on the cells' drains: with the same bench and no
   mismatch, a 2 x 2 array of the cells' M2 sat 1.0 to 2.3 mV off and a sink
   of two 20-segment strings 0.3 to 1.0 mV off over the three corners. More
   copies, each taking 0.6 nA from the drain, were the way out.

   .. list-table::
      :header-rows: 1

      * - Copies a side
        - Budget
        - ``cell_mismatch``, tt, schematic
        - Same, extracted
      * - 2
        - 5.0 %
        - 4.88 %
        - 5.25 %
      * - 3
        - 4.3 %
        - not run
        - not run
      * - 4 (kept)
        - 3.9 %
        - 4.25 %
        - 2.96 %

   The 30 fixed-seed samples scatter the reading by about 13 %, so the
   extracted 2.96 % is a favourable draw and the budget's 3.9 % is the
   figure to expect. Four copies leave the p side's M4 with 0.86 nA at tt
   and 0.71 nA at ss_cold on the 30 Hz range (whole filter, schematic), so
   a fifth would turn it nearly off. At that lower M4 current the cells'
   compensation per copy overshot a 1 mV vc step by 23 % at tt and 36 % at
   ss_cold (replica alone in the cell fixture, schematic), against 0.4 and
   14 % with two copies. Seven of the cells' capacitor units on each h node
   bring it to 0.7 and 12.6 %. The drains stay within 2 uV of the cells' at
   every corner, bench ``response`` reads 29.72 and 118.42 Hz (ratio 3.984)
   against 29.71 and 118.42 Hz with two copies (tt, extracted core), and the
   drawn replica cell grows from 0.120 to 0.145 mm\ :sup:`2`.

Netlist size and simulation time
   The second cut has about 1900 devices against about 900 in the first.
   A whole-filter deck first took about 20 s on a quiet machine, and up to
   80 s on a shared one, before its first analysis. The cause is numparam,
   not the device count: a kit instance line inside a subcircuit that
   carries a ``{}`` expression costs set-up time that grows about as the
   square of the number of such lines (20 Delta-gm cells with braced widths
   took 33 s, the same cells with literal widths 3.5 s, ngspice 45 with the
   continuous models). ``aal/synth.py`` therefore writes each cell's input
   strings with literal sizes as ``deltagm_NAME`` in
   ``cells/ladder_sizes.spice``, around the hand-written regulation and
   sinks in ``cells/deltagm.spice``. A deck now sets up in about 4 s.

   An operating point from nothing takes 30 to 90 s of gmin stepping.
   ``aal/nodeset.py`` solves the fixture at the three corners on both
   ranges and writes nodesets as a polynomial in vdd for each range, picked
   by the parameter ``range_sel``; benches change range with
   ``alterparam`` and ``reset``, which picks the nodesets of that range.
   Every operating point of the whole-filter benches then converges in
   about 2 s without gmin stepping (benches ``response`` at tt and
   ff_hot). The drawn cells' row nets are labelled in the layout so that
   their names survive extraction, because ngspice stops at a braced
   nodeset on a net that it lacks.

Common-mode coupling and the cancellation that was not built
   A pseudo-differential cell moves its output common mode by its strings'
   transconductance, (2+Δ)/Δ times 2G, so neighbouring nodes form a positive
   common-mode loop that each node's cmfb must out-weigh. In proportion to
   the cmfb's own pull, that coupling is about nU\ :sub:`T`/(V\ :sub:`GO` −
   V\ :sub:`DS`/2) over the share of the node's common mode that the lead
   capacitors put on the sink gates, because the sinks run in weak
   inversion and carry the strings' current. Δ and G drop out. A copy of the
   cell's common-mode current in extra sinks, as planned, lowers the
   coupling and the sinks' current in the same proportion, so the balance
   does not change unless the trimming sinks keep their current. It was not
   built. The cut keeps the sink gate area on vcmfb small (400 um\ :sup:`2`
   a sink) and loads vcmfb with 800 um\ :sup:`2` of gate inside each cmfb,
   which lifted the worst loop from 37 to 48° (x1, bench ``stability``
   loops alone, tt).

Common-mode margin at ff_hot
   On the 120 Hz range at ff_hot the cmfb loop of x3 read 31.3° and that of
   x2 40.2°, against 46.6° at tt (bench ``stability``, schematic). With the
   common modes of x2 and x4 held by 1 uF the loop of x3 reads 57.2° at
   ff_hot and 54.2° at tt, and with either neighbour held about 50° (loops
   alone, same bench). The corner spread is therefore the neighbours'
   coupling, which grows against the cmfb's pull as
   nU\ :sub:`T`/(V\ :sub:`GO` − V\ :sub:`DS`/2). At ff_hot on the 120 Hz
   range VTUNE is about 170 mV against 110 mV at tt (bench ``stability``)
   and U\ :sub:`T` is 14 % larger, while the lead capacitors' share on the
   sink gates drops from 0.28 to 0.25.

   A larger share alone does not help, because the sink current reaches the
   node through the cells' 80 um cascodes, which add 27° of lag at 3 kHz
   (loops alone, ff_hot, 120 Hz). Their pole follows the cell current as
   the crossover does. Without the 800 um\ :sup:`2` load the loops cross at
   3 to 4 kHz and x3 reads 37.9° (x1 38.1°), and with half the load x3
   reads 37.4°. Four and sixteen tail units instead of eight, for about
   twice and half the tail current, gave 23.8° and 34.4° (all loops alone,
   ff_hot, 120 Hz).

   The load now sits behind 16 MΩ of xhigh poly (l = 2170 um). Below about
   2 kHz it still sets the share, and above about 3 kHz the sink gates get
   the full share, which puts a phase lead at crossover. Every loop then
   reads at least 52.0° on both ranges at tt, ss_cold and ff_hot (loops
   alone), and the whole bench reads 56.1, 54.8 and 53.3° at tt, ss_cold and
   ff_hot. The loop gain where the phase passes −180° below crossover must
   stay above 0 dB, and it is 3.1 dB at x3 against 2.7 dB before (ff_hot,
   120 Hz, loops alone). An 80 um load behind 16 MΩ read 56.2° at the last
   crossing but let that gain fall to −1.8 dB, and a 30 um load behind
   21 MΩ gave 49.4° with 4.5 dB. The resistor and the load carry no
   current, so the operating point, the supply current and the nodesets do
   not change.

VTUNE servo ringing
   After the second cut the servo oscillated on the 30 Hz range: VTUNE
   swung from 8 to 61 mV after a 10 % step of ibias and vc swung by 0.5 V
   (whole filter, tt, schematic). vc now carries about 30000 um\ :sup:`2`
   of M2 gates against about 6000 um\ :sup:`2` in the first cut, and the
   2 nA amplifier of vcgen could no longer follow the servo. With an 8 nA
   tail VTUNE settles with a 9.5 % excursion past its final value (same
   run). Giving the replica the cells' loop speed instead of four times its
   compensation did not fix it alone.

Third cut
---------

The third cut holds the centre frequencies over the whole temperature and
supply range at every process corner, and their ratio under mismatch.

Ratio of the centre frequencies under mismatch
   Over the 30 mismatch samples of bench ``offset`` (tt, extracted core,
   second cut) fc_30 spread by 3.8 % sigma and fc_120 by 1.8 %, so their
   ratio had 3.0 % sigma about a mean of 3.945 and 8 samples fell outside
   3.84 to 4.16. The servo removes the divider's tap and vcgen's offset, so
   the ratio rests on the replica, the 1:4 target and the cells' own drains.
   We split the replica's part with a linear budget on a copy of it in the
   one-cell fixture: a 0 V source in the gates of every device group, each
   group's effect on the output current at V\ :sub:`DS` = 25 and 100 mV
   times the kit's threshold sigma of its devices (schematic, tt).

   .. list-table::
      :header-rows: 1

      * - Devices
        - Delta 1, three copies
        - Delta 10, six copies
      * - M2
        - 2.63 %
        - 0.78 %
      * - M2 sinks
        - 2.10 %
        - 0.61 %
      * - output sinks and cascodes
        - 0.33 %
        - 0.13 %
      * - second stage, M4
        - 0.21 %
        - 0.09 %
      * - input strings
        - 0.01 %
        - 0.01 %
      * - sigma of the ratio of the outputs at 100 and 25 mV
        - 3.39 %
        - 1.00 %

   The cause is the drain-to-drain error of the replica. Each side's drain
   sits at vc plus the V\ :sub:`SG` of its M2 copies, which moves with their
   thresholds and, in weak inversion, with their sinks' current. That error
   is fixed in volts, and the output moves by (2+Δ) V\ :sub:`GO` δ /
   (Δ V\ :sub:`DS` V\ :sub:`R`), about 6.5 δ/V\ :sub:`DS` at Δ = 1, so it
   weighs four times more on the 30 Hz range. The input strings move both
   ranges alike and drop out of the ratio. The 1:4 target units add about
   0.6 % (one unit of 0.7 % sigma against three), and the cells' own M2
   about 0.2 %, because each cell is one of about ten that set fc.

   A larger V\ :sub:`DS` was not open, because the 120 Hz range already
   reaches 172 mV at ff_hot. More copies of M2 alone were not open either,
   because each copy takes 0.6 nA from its drain and M4 must keep some at
   ff, 0 C with high passives. So the replica now has Δ = 10, which brings
   the side currents from 6.5 to 2.6 times the output, and five target units
   on the 30 Hz range and twenty on the 120 Hz range. The five times larger
   output pays for six copies a side, and the target ratio falls to 0.3 %
   sigma. The servo's loop gain grows with the output, so its integrator
   grows from 13 to 65 pF. The supply rises by about 6 nA on the 30 Hz range
   and 26 nA on the 120 Hz range by estimate (not yet run).

   With this replica the ratio has 1.46 % sigma about a mean of 4.006, and
   no sample leaves 3.84 to 4.16, against the 1.3 % of row
   ``fc_ratio_mismatch`` (bench ``offset``, tt, 30 samples, extracted core,
   commit 7a52f43 merged with the unit-string cells). fc_30 has 2.41 % sigma
   and fc_120 1.59 %. That run dropped the nodesets of the cells' second-stage
   nets, which name the drain block's ports (``xdrains.gn``) and stop ngspice.
   The replica's own budget predicts about 1.0 % and the target 0.3 %, so
   the cells' drains, or a draw at the high end of the 30 samples' scatter
   of about 13 %, carry the rest. The next lever is the target: eight units
   on the 30 Hz range would pay for ten M2 copies a side and about 0.8 %
   from the replica, for about 17 nA more supply on the 120 Hz range.

   Row ``replica_offset`` reads 1.47 % sigma over mean against 4.81 % with
   the replica of delta 1, and ``cell_delta`` and ``cell_input_offset`` read
   0.178 mV and 5.31 mV (bench ``cell_mismatch``, tt, 30 samples, extracted
   replica, same state).

Replica strings at the unit width
   Strings of different widths drift apart by up to 9 % between ss and ff at
   0 C, so the replica's strings are now the filter's unit, w = 0.42 um, in
   twelve segments of l = 18.75 um. Each of A and B has eleven strings and
   each of C and D one, and the length sets 2.49 nA at V\ :sub:`DS` = 25 mV
   and V\ :sub:`R` = 100 mV at tt, which is 1/(N s R1) for five target
   units. The 24 strings are drawn one to a row between dummies, in an order
   whose row positions add up to the same sum on the p and n sides. The
   drawn replica cell grows from 0.136 to 0.169 mm\ :sup:`2` and the
   replica bias from 0.158 to 0.221 mm\ :sup:`2`, mostly in the M2 copies and
   the integrator. The core's gm ratio reads 4.038, 4.057 and 4.007 at tt,
   ss_cold and ff_hot (bench ``core``, extracted, commit 7a52f43).

Strings of different widths drift apart
   The second cut sized each cell by the width of its strings (0.42 to
   0.935 um, 0.56 and 0.99 um in b4, 2.155 um in the replica), all 160 um
   long. At ff, 0 C, 1.98 V with low passives the filter then peaked at
   40.37 to 40.95 Hz over vcm ± 50 mV, above the 30 Hz range's window, and
   at ss, 70 C at 21.87 to 22.37 Hz (bench ``response``, schematic with the
   extracted core, commit c676083). R1 and the MIM account for most of
   that spread. The rest is the kit's width dependence, which
   differs between the process corners even inside one model bin: against
   a 0.42 um string of the same W/L, a 0.935 um string has 6.7 % more gm at
   ss, 0 C and 4.5 % less at ff, 0 C, and the replica's 2.155 um string
   9.1 % more and 7 % less. Every cell's G then moved against the replica's
   and against the other cells', and the peak frequency follows single
   coefficients steeply (about 1.1 to 1.4 % of peak for 1 % of alpha4f,
   alpha3f or alpha5b). b4, whose G is the small difference of two
   widths, moved from -41 % (ss, 70 C) to +32 % (ff, 0 C). Every string of
   the cells and the replica is now the same unit, 0.42 um wide in segments
   of 16 to 20 um, and a cell's G is set by its segments and its parallel
   strings. gm times length of that unit holds within 0.3 % from 16 to
   20 um segments at every corner and temperature (``tables/
   triode_length_lvt_*.csv``), and b4's delta is exactly 1/7 by its segment
   counts. The largest and smallest cells now keep their G ratio within
   0.08 % at tt, ss_cold and ff_hot from 0 to 70 C (bench ``cell_gm``).
   Moving the cells alone, with the replica still at 2.155 um, made the
   spread worse (21.06 to 40.18 Hz, bench ``response`` at 0, 27 and 70 C,
   schematic with the extracted core), because then every cell drifted
   against the replica. With the replica on the unit string as well the
   corners at 0 and 70 C and vcm ± 50 mV spread the 30 Hz range over 23.32
   to 38.26 Hz and the 120 Hz range over 93.35 to 153.8 Hz (same bench,
   schematic of the whole filter), a factor of 1.64 against 2.03 before.
   Every node capacitor then grew by 6.5 % to put the spread's geometric
   middle on the windows' middles.

Spread of the centre frequency by source
   The two ends of the spread are slow transistors at 70 C with high
   passives and fast ones at 0 C with low passives. The table splits the
   30 Hz range's centre frequency at each end, relative to tt at 27 C
   (27.86 Hz, transistor response of bench ``model`` at tt). R1, the MIM
   and a unit string's gate capacitance come from bench ``spread`` at
   ss_cold and ff_hot with the temperature set (``make spread``, export of
   commit a69c5d9), the node capacitance is taken as 70 % MIM and 30 % gate
   and load, the nodes' mean share in ``tables/ladder.csv``, and the
   measured figures from bench ``response`` at ss_hot_1v62 and
   ff_cold_1v98 of ``make crossings`` (same export, schematic with the
   extracted core). The bias's drift is what is left of the measured
   figure, so it also holds the replica's tracking of the cells and any
   error of the 70/30 split.

   .. list-table::
      :header-rows: 1

      * - Source
        - ss, 70 C, high passives
        - ff, 0 C, low passives
      * - R1 (22.54 and 17.40 against 19.99 Mohm)
        - 0.887
        - 1.148
      * - MIM (2.252 and 1.784 against 2.012 fF/um\ :sup:`2`)
        - 0.923
        - 1.086
      * - gate share (425.0 and 435.2 against 429.6 fF a unit string)
        - 1.003
        - 0.996
      * - input common mode, vcm ± 50 mV
        - ± 0.02 %
        - ± 0.04 %
      * - bias drift and the rest
        - 0.957
        - 1.042
      * - measured (21.88 and 36.05 Hz)
        - 0.785
        - 1.294

   The gates hold their capacitance within 1.3 %, because the input common
   mode follows the threshold (V\ :sub:`SG` 0.79 and 0.68 V against
   0.74 V), so their share of the nodes is not a lever. R1's temperature
   coefficient (+2.4 % from 27 to 70 C at tt) adds to its process spread at
   the slow end, which is why ss at 70 C and not at 0 C is the bottom.

A second operating point at ff, 0 C
   With guesses fitted only at the three sign-off corners, the operating
   point at ff, 0 C, 1.98 V on the 120 Hz range reached a state with
   r1_top 0.57 V above its working value, and ngspice's transient fallback
   then read 436 Hz for the peak. The same circuit converges to the working
   state with no guesses at all (about 2.3 minutes with KLU). The guess
   generator now solves every process corner of the lock at both ends of
   the supply and temperature ranges with no guesses, checks each solution
   (the voltage across R1 and the ratio of the two ranges' VTUNE), and
   writes for each process a polynomial in vdd and temperature. A deck
   picks its process from the kit's threshold shift and its temperature
   from ngspice's own variable.

   With the replica of delta 10, the solve from no guesses fell twice into a
   state with little current in R1: 8 mV across R1 on the 120 Hz range at
   tt, 27 C, 1.98 V, and 17 mV on the 30 Hz range at ss, 70 C, 1.98 V. Each
   range now starts from the other range's solution at the same condition,
   from which both converged to the working state (about 100 mV across R1).
   These are DC solutions, and the start-up bench, which ramps the supply
   from 0 V, reached the working state at every corner and supply end that it
   ran. It was not run at ss, 70 C, 1.98 V.

Drain-loop phase margin
   The drain loop has two integrating nodes (M2's drain h and the second
   stage's output g), so a step always comes back past its final value once
   and its stability is read from the loop gain instead. Bench ``cell_pm``
   builds cells d and α1f from their strings and the drain block with the
   p side's loop open between the second-stage output and M4's gate. A
   0 V source sits in the break and a current source drives M4's gate, and
   the loop gain comes from the two ac runs by Tian's formula. Row
   ``regulation_phase_margin`` holds the worst of the four cases at every
   corner to at least 45°.

   .. list-table::
      :header-rows: 1

      * - Run
        - d, 25 mV
        - α1f, 25 mV
        - d, 100 mV
        - α1f, 100 mV
      * - tt
        - 67.3° at 3.8 kHz
        - 59.2° at 3.6 kHz
        - 68.8° at 8.7 kHz
        - 58.7° at 8.0 kHz
      * - ss_cold
        - 66.3° at 4.3 kHz
        - 57.0° at 3.9 kHz
        - 67.2° at 10.1 kHz
        - 56.0° at 8.9 kHz
      * - ff_hot
        - 66.1° at 3.3 kHz
        - 59.0° at 3.1 kHz
        - 68.1° at 7.2 kHz
        - 59.5° at 6.9 kHz
      * - tt, 0 C
        - 68.3° at 4.3 kHz
        - 60.1° at 4.0 kHz
        - 69.0° at 9.9 kHz
        - 58.5° at 9.0 kHz
      * - tt, 70 C
        - 66.1° at 3.3 kHz
        - 58.3° at 3.1 kHz
        - 68.7° at 7.3 kHz
        - 59.1° at 6.9 kHz

   These are from bench ``cell_pm`` on the schematic of commit a01d043. The
   bench checks its own arithmetic on a loop of two ideal stages whose gain
   it works out from the element values, with about as much capacitance on
   the gate side of the break as on the driving side. The probe reads that
   loop within 2e-8 % at every frequency (63.8° against 63.8°), while the
   voltage ratio alone reads 84.4°, and the deck prints no figure if the
   agreement is worse than 0.1 %. On the cells themselves we moved the
   break to M6's gate in a copy of the deck and read the same four margins
   to four digits (tt). Below crossover the phase comes no closer than 37°
   to −180° (tt, both cells, both VTUNE values), and the DC loop gain is 69
   to 76 dB.

Lead resistor in res_high_po
   ngspice drops the temperature coefficient of res_xhigh_po, so the cmfb
   lead resistor read 16.01 MΩ at 0, 27 and 70 C (18.41 MΩ with high
   passives), and the cmfb margins at the ends of the temperature range
   were not shown. The resistor is now six res_high_po units of w = 0.35,
   l = 2680 um in series. They read 16.00 MΩ at tt and 27 C, 15.80 and
   16.39 MΩ at 0 and 70 C, and 17.40 to 18.05 MΩ with high passives
   (operating point of the six units alone). They take about 5600 um\ :sup:`2`
   in each cmfb against 760 um\ :sup:`2` of xhigh poly. The worst loop
   reads 56.2, 54.9 and 53.6° at tt, ss_cold and ff_hot (bench
   ``stability``, schematic with the extracted core, commit a01d043)
   against 56.1, 54.8 and 53.3° with the xhigh resistor.

   The bench also prints the lowest loop gain where a loop's phase lags by
   180° below crossover, because the phase margin does not show it (see
   "Phase margin alone hides this loop").

   .. list-table::
      :header-rows: 1

      * - Process corner
        - 0 C
        - 70 C
      * - tt (1.8 V)
        - 55.6°, 9.6 dB
        - 56.4°, 7.6 dB
      * - ss_cold (1.62 V, high passives)
        - 54.9°, 12.2 dB
        - 56.5°, 10.8 dB
      * - ff_hot (1.98 V, low passives)
        - not shown
        - 53.6°, 3.1 dB

   Each entry is the worst loop's phase margin (x3 in every case) and the
   lowest gain at 180° of lag (x2 on the 120 Hz range, x3 at ff_hot), from
   the cmfb part of bench ``stability`` run with ``--at temp=0,70`` on the
   schematic with the extracted core (commit 85ad00e, before the unit
   strings). The guesses in ``benches/nodeset_core.spice`` are fitted at the
   sign-off corners only, so at the other temperature every operating point
   needed true gmin stepping and a whole run took more than 20 minutes. For
   these runs the guesses were replaced by each temperature's own solution.
   At ff, 0 C, 1.98 V that solution is the second operating point described
   above (r1_top at 1.83 V on the 30 Hz range), so that case is not shown
   until the guess generator's solutions are in the nodeset files.

   With the unit strings the worst loop falls to 49.3, 50.0 and 48.9° at
   tt, ss_cold and ff_hot (x5 or x3 on the 120 Hz range), and the lowest
   gain at 180° of lag to 8.7, 11.4 and 2.7 dB (bench ``stability``,
   schematic with the extracted core, commit ed66157). The row still holds,
   but the temperature ends have not been run on these strings.

Regulation figure from a settled servo
   Locked row ``regulation_stability`` reads the drains of cells b2 and b4
   in the whole filter after a 20 mV input step with 100 us edges. The
   first version of the bench read each drain alone, so any move of VTUNE or
   vc during the run counted as regulation. The transient now starts from
   the operating point, where VTUNE and vc move by less than 0.13 uV before
   the step at every corner, and each drain is read against vc. The figure is the largest swing of drain minus vc past its final
   value after the main excursion, in % of that excursion. It is the
   return lobe described under "Input-step ringing", not a ringing. At tt
   the drains are back within 0.5 uV of their final value 1 ms after the
   step.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 30 Hz range
        - 120 Hz range
        - Drain alone, before
      * - tt
        - 21.1 % (b2p)
        - 40.1 % (b2p)
        - 39.8 %
      * - ss_cold
        - 24.1 % (b2p)
        - 52.8 % (b2p)
        - 55.4 %
      * - ff_hot
        - 21.4 % (b2p)
        - 37.2 % (b2n)
        - 37.5 %

   The new figures are from bench ``stability`` on the schematic with the
   extracted core (commit a01d043). With the unit strings the 120 Hz range
   reads 39.6, 52.7 and 35.8 % (b2, commit ed66157). The row stays out of reach and is
   listed in ``signoff/pending``, and the loop's stability is held by row
   ``regulation_phase_margin``.

Stability bench time
   Most of the bench's time goes into operating points. Each of its 24 ac
   runs and 4 transients solves the whole filter again, in about 30 Newton
   iterations of 0.12 s (tt, KLU). At tt the cmfb probes took 87 s, the
   servo steps 68 s and the regulation steps 59 s (commit c791716, plain
   ngspice on the deck that signoff wrote). The servo's VTUNE moves over
   milliseconds, and 50 us steps in place of 20 us read the same excursion
   within 0.01 % at tt and ss_cold. The drains settle 1 ms after the input
   step, so that transient ends at 2.5 ms in place of 4.5 ms with its 5 us
   steps kept, which moves the worst figure from 40.18 to 40.07 % at tt and
   leaves it at 52.83 % at ss_cold. The cmfb runs are unchanged.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (CPU s)
        - After (CPU s)
      * - tt
        - 294
        - 129
      * - ss_cold
        - 215 (first version of this cut)
        - 130
      * - ff_hot
        - 233
        - 160

   Each figure is the user time of one ``signoff sim`` of the bench on a
   shared machine, one ngspice thread. Before is the deck of commit
   16f1bf9 with the current cells, after is commit ed66157.

Start-up at the top of the supply
   At ss, 0 C and 1.98 V the start-up bench reads 53.63 ms on the 120 Hz
   range and 54.68 ms on the 30 Hz range against the specification's
   50 ms (bench ``startup``, ss_cold at vdd = 1.98, schematic with the
   extracted core, commit 16f1bf9 with its guesses renamed to the cells'
   new gp and gn nodes, 13.9 CPU minutes). On both ranges the last signals
   to settle are the state common modes, not VTUNE. During the 1 ms supply
   ramp every cell's h node is pulled up with its drain through the
   compensation device, M6 turns on, and M4 stays on until M3 has
   discharged h at 0.6 nA. Meanwhile the sinks are off, so the state nodes
   are charged to within 0.1 V of vdd (x2 and x4 at 1.88 V at 1 ms). The
   cmfb can only raise its sink gates at the current of its 0.09 nA tails
   into about 12 pF, so each node comes back at about 28 mV/ms, and as one
   pair of neighbours comes down the other pair is thrown up in turn
   (x1, x3 and x5 to 1.86 V at 24 ms on the 120 Hz range). The last node
   reaches its 2 % at 51 to 54 ms. At 1.62 V the ramp couples less charge
   onto h and the nodes start nearer vcm.

   The same ramps were run alone in copies of the bench's deck (60 ms,
   ss_cold, 1.98 V, plain ngspice, all nodes saved), with the settling read
   against the value at 60 ms.

   .. list-table::
      :header-rows: 1

      * - Change in the copy
        - 30 Hz range
        - 120 Hz range
      * - none
        - VTUNE 50.9 ms, common modes 54.0 ms
        - VTUNE 24.9 ms, common modes 53.1 ms
      * - vc held at vdd by a PMOS switch for the first 5.5 ms
        - VTUNE 51.1 ms, common modes 53.4 ms
        - not run
      * - as above, and replica_outp not reset during the vbp assist
        - VTUNE 50.0 ms, common modes 53.6 ms
        - not run
      * - cmfb tails of two units in place of eight (about 0.36 nA)
        - VTUNE 47.5 ms, common modes 16.1 ms
        - VTUNE 15.3 ms, common modes 14.0 ms

   Holding vc high does not help, because h is charged by the drain
   through the compensation device and not through M2. Four times the
   cmfb tail current brings every common mode in by 16 ms, so the cmfb's
   slew rate is the cause on both ranges. A larger tail also moves the
   cmfb's loop zero, so its stability must be shown again before it is
   taken (bench ``stability``). With that change the 30 Hz range is left
   with the servo's own tail. The replica's drains come up only at about
   12 ms, for the same reason as the cells', and until then the servo
   reads far too much gm. The stuck detector fires three times between
   5.5 and 9 ms and leaves VTUNE at 54 to 59 mV against its final 14.0 mV,
   and the servo comes down from there with a time constant of about
   10 ms. That tail is still open.

   Four times the cmfb tail current took the cmfb margin to 34.1 degrees at
   ff_hot (bench ``stability``, schematic with the extracted core, a copy of
   the cmfb with two tail units), so it was not taken. With the replica of
   delta 10 (five times the output and the integrator), the unit strings
   and the new guesses, start-up reads 27.3 to 38.9 ms at 1.62 and 1.98 V
   on ss_cold and ff_hot, and 30.1 to 40.1 ms at the three corners (whole
   sign-off run of commit 64af63b, 60 ms ramps). We did not trace which of
   these changes removed the miss. The ramps now last
   51 ms, so that a start that has not settled reads over the 50 ms limit.
   A time step of 100 us in place of 50 us moved the figures by under
   0.3 ms and saved nothing (ss_cold, all three supplies).

Integration
-----------

Filter faster than its coefficients
   With every capacitor sized from the device tables, the 30 Hz range peaked
   at 33.54 Hz for a design of 28.5 Hz (bench ``response``, tt), while the
   impulse fit found a time scale only 6 % fast. The cell's excess phase
   sharpens the peak and moves it up, and the replica servo reads the
   replica cell about 3 % high. The synthesis now makes every node
   capacitor 17.7 % larger than the G sizing asks, which puts the peak at
   28.35 Hz (same bench), centred in the spread of the RC corners.

Bias line meaning
   The first integration fed the cmfb tails (PMOS, gate vbcm) from an NMOS
   diode voltage, so every tail was fully on, the supply drew 587 nA at tt
   and the common-mode loops oscillated in transient while the .ac run still
   looked right. vbcm is defined in one place, the top of
   ``cells/cmfb.spice``, and made to that definition.

Benches
-------

Servo overshoot is ill-conditioned
   The servo target and V\ :sub:`R` both follow ibias, so VTUNE is meant
   not to move with it: after a 10 % step it settles within about 1.5 % of
   its old value. An overshoot taken over that change divides by almost
   nothing (100 to 137 % on the bias-level bench). The stability bench reads
   the excursion of VTUNE past its final value in % of that final value.

Feedthrough in the regulation step
   With 10 us input edges the gate-drain charge of the input devices moves
   the drains more than the loop does, and a smallest-over-largest
   excursion read the opposite kick at the start of the step as 43 %
   overshoot. The stability bench steps the input by 20 mV with 100 us
   edges and reads only the swing past the final value after the main
   excursion.

A dip lost in a measure's text
   Bench ``cell_loop`` found the end of the input-step dip with a ``meas
   when`` at a level 5 % above the dip's bottom. The deck passed that level
   to meas as text, which keeps six digits, and at ss_cold the 94 uV dip of
   cell d sits on a drain at 1.52 V. The level fell below the dip, the
   measure found the vc step at 4 ms instead, and the window of the next
   measure was empty (clean-clone run of commit 107001f). The end of the dip
   is now found with vector arithmetic.

Operating-point guesses at the supply corners
   The supply bench runs every process at 1.8 V and 27 C, where the
   guesses, a polynomial in vdd through the sign-off corners, are those of
   tt. At ss the first operating point then needed over 5 minutes of true
   gmin stepping against about 70 s with no guesses, and the bench took
   9.7 minutes against 2.4 (clean-clone run of commit 107001f, and the same
   deck without nodesets). The supply bench now has none, and the currents
   of both ranges are the same to the printed digit at tt, ss and ff. The
   stability bench keeps its guesses, because without them its tt run
   takes longer than the 3.9 minutes it takes with them.

Start-up and range changes are slow to simulate
   A whole-filter transient from its operating point runs fast (125 ms of
   the impulse bench in about 1.5 minutes), but while every loop is still
   settling the time steps stay short: 60 ms from a supply ramp took 4.5
   minutes at tt. Two ramps with two range changes each (360 ms) ran past
   ngspice's 30-minute limit, and one ramp with two range changes (180 ms)
   had not finished after 24 minutes. The start-up bench now ramps the
   supply once on each range for 60 ms, and the supply bench reads each
   range from its operating point with no range change. Range changes of
   the whole filter are left to a run outside CI, which is listed in
   ``signoff/pending``; the bias blocks alone settle them in 4 to 18 ms.

Start-up time read finer than the simulator's tolerance
   Bench ``startup`` read 50.42 ms at ff_hot on the 30 Hz range, over the
   50 ms of row startup (clean-clone run of commit bf0796c, schematic with
   the extracted core). On that range VTUNE settles last: it approaches its
   final 23.1 mV from below with a time constant of about 8 ms, and its 2 %
   band is 0.46 mV on a node near vdd, where ngspice's default reltol of
   1e-3 allows about 2 mV. The figure then followed the numerics, not the
   circuit: with the deck's 50 us largest step it read 50.42 ms, and
   45.04 ms once two sources were added to the deck; over steps of 50, 25,
   20, 10 and 5 us it read 45.04, 46.95, 44.78, 43.84 and 44.74 ms
   (``signoff sim`` and plain ngspice copies of its decks, cells of commit
   e36857b, schematic with the extracted core). An earlier fix, trtol = 1 on
   that ramp, had been checked against a single tighter run on the first
   cut and hid this; at reltol 1e-4 it gives the same figure as the default
   to the printed digit and is gone.

   The deck now sets reltol = 1e-4 and 20 us steps. At ff_hot the 30 Hz
   range reads 44.14 ms at 20 us and 44.17 ms at 10 us, and 44.32 ms on the
   deck without the two sources; both ranges together took 11.3 minutes of
   plain ngspice. Row startup_step runs the 30 Hz range at the deck's step
   and at half of it at ff_hot and holds the difference to 1 ms; on the
   deck with 50 us steps and the default reltol it read 1.91 ms.

Bias blocks without their load
   The bias blocks alone, without the gates of the cells on their lines,
   do not hold their operating point: VTUNE drifts by 16 and 142 % in
   20 ms. Bench ``bias`` therefore loads each bias line with the cells' gate
   area as capacitors.

Second-cut corners
   The clean-clone run of the second cut showed a state at 558 Hz on the
   120 Hz range at ff_hot, reached through ngspice's transient fallback.
   With the nodesets of every corner the same operating point converges
   directly and the filter peaks at 153 Hz with a ratio of 3.993 (bench
   ``response``, ff_hot, schematic with the extracted core). The -8.8 dB
   distortion at ss_cold was the VTUNE servo oscillating at about 1 kHz on
   the 30 Hz range. The oscillation grew over 80 ms of the ``thd``
   transient until the output railed at 1.39 V differential, and a 10 %
   step of ibias gave an 80 % excursion of VTUNE (bench ``stability``,
   ss_cold). A faster vcgen (16 nA tail) made it worse. Twice the servo
   integrator (40 pF) settles the step with a 1.9 % excursion and brings
   the distortion to -86 dB (same benches, ss_cold).

Start-up ramp from the powered state
   ngspice takes a source's dc value for a transient's operating point,
   so the start-up deck began at the powered operating point and dropped
   the supply to 0 V in its first step. The deck now sets the supply's dc
   value to 0 V before each ramp. From an unpowered state the ramp needs
   about 23 Newton iterations a time point and steps of a few us: 2 ms took
   3 CPU minutes at tt, so the 60 ms ramps do not fit the CI budget yet.

Bias relaxation after power-up
   The reference current first flowed through R1 and then through the level
   shift's source follower into the master diode. vbn set vcm through the
   vcm sinks, vcm set the follower's gate, and the follower steered the
   charging current of R1's 35 pF of replica gates back into vbn. This is a
   positive loop with a gain near one, so after a supply ramp the whole bias
   ran in a relaxation cycle of about 2.5 ms: vcm swung from 0.95 to 1.19 V
   and VTUNE from 66 to 113 mV on the 120 Hz range, and the start-up
   transient crept along in steps of about 1 us (transient from all nodes at
   0 V, tt, schematic with the extracted core, 12 ms). With the follower's
   drain moved to vss and an ideal 10 nA into vbn the cycle was gone in the
   same run. The reference current now goes straight into the master
   diode, and R1 gets 5 nA of its own from fourteen of the vbp diode's units
   through a 20 Mohm R1, so V_R is still 100 mV. Six single devices of twice
   the unit's W/L gave 11 % less current than the unit pairs, so the copy is
   made of the units themselves. The supply rises by 5 nA, the core's gm
   ratio reads 4.04, 4.02 and 4.07 at tt, ss_cold and ff_hot (bench
   ``core``, extracted), and the replica bias grows from 0.137 to
   0.177 mm\ :sup:`2`.

vbnc assist threshold
   The vbnc assist fired while a copy of the vbnc stack sank less than 0.8
   of a source unit, which is only 8 mV below vbnc's working point. The
   cascode gates on vbnc pick up more than that from the state nodes during
   start-up, so the assist toggled every few ms and kept vc swinging. It now
   fires below 0.25 of a unit.

vcgen slew assist
   Once the bias relaxation was gone, the 30 Hz range still ran in a limit
   cycle of about 12 ms after power-up: vc swung from 1.02 to 1.59 V,
   VTUNE from 6 to 17 mV and every state common mode with them (transient
   from all nodes at 0 V, tt, 60 ms). The cause was vcgen's slew assist,
   whose 20 nA sources switch in at about 14 mV of error. With the assist
   off the same run settles without a cycle, and vc still comes down from
   vdd within 3 ms of the bias through the start path. An assist that trips
   at three times the side current instead of 1.5 times did not finish
   within 15 minutes of simulation, so it was not pursued. vcgen has no
   slew assist now.

vc overshoot on the 30 Hz range
   After the supply ramp on the 30 Hz range the filter still did not settle
   within 80 ms. vc swung between 0.91 and 1.34 V in a cycle of 2 ms, VTUNE
   drifted to 4 to 9 mV against 22.4 mV, and the state common modes stayed
   0.1 to 0.3 V above vcm (30 Hz ramp of bench ``startup``, tt, extracted
   replica bias with a replica cell of two M2 copies a side). The VTUNE servo
   is not the cause. With VTUNE held at 22.4 mV by an ideal source, and with
   V\ :sub:`R` at 80 mV, vc ran in the same cycle (same ramp, tt, schematic
   replica bias and cell).

   On this range the drains sit 27 mV below vdd, so a vc about 20 mV above
   its working point starves every M2. vcgen's amplifier raised vc at about
   0.37 V/ms, while a drain can rise only as fast as the M2 sink current
   charges the compensation capacitor (0.6 nA into 3.7 pF, about 0.16 V/ms).
   vc overshot, every regulation loop saturated with M4 off, and on the way
   back each M4 came on late and pulled its drain 0.2 V down, which the
   amplifier answered with the next overshoot. vcgen's start path fired in
   every cycle and made the swing larger. At each drop the replica saw about
   seven times its working V\ :sub:`DS` and lifted replica_outp by 0.11 V,
   a little more than the target current took off before the next drop, so
   VTUNE walked down.

   .. list-table::
      :header-rows: 1

      * - Change in vcgen (30 Hz ramp, tt, schematic replica bias and cell)
        - Result
      * - start path removed
        - cycle of 3.4 ms, vc from 0.95 to 1.24 V
      * - tail halved to about 5 nA
        - vc in place within 12 ms, but still cycling at 60 ms with the
          extracted replica bias and cell
      * - compensation capacitor a quarter of the cells'
        - vc in place within 4 ms, but vcgen's own loop oscillated at
          2.6 kHz
      * - hold (taken out again, below)
        - vc in place within 8 ms

   The hold is a copy of M2 on vcgen's drain weighed against 3/4 of the M2
   sink current. While the copy carries less, a switch cuts the source side
   of the amplifier's output, so vc cannot run ahead of the drains, and at
   power-up the sink side brings vc down from vdd in place of the start
   path. On its own benches it worked: ``startup`` read 13.5 ms on the
   30 Hz range and 23.4 ms on the 120 Hz range at tt, ``stability`` 56.1°
   and a servo overshoot of 2.5 %, and ``response`` 28.83 and 114.91 Hz
   as before (tt, extracted replica bias and cell). At ss_cold and ff_hot
   the 30 Hz ramp still read 60 ms, with VTUNE 10 % off at the end of the
   window while vc and the state common modes were in place by 16 ms.

   The hold was taken out again, because it gives vcgen a second operating
   point. With vc high every M2 starves, the copy starves too and the hold
   keeps vc high, which is self-consistent. The clean-clone ``signoff run``
   found it in two places where no nodeset steers the solver: the core
   bench read a gm ratio of 1 at tt (VTUNE had no effect on the cells), and
   the supply bench read 627 nA on both ranges at ss_cold. A start-up aid
   for vc must not be able to hold itself, so the next attempt needs a
   detector whose on state is not an operating point, for example one that
   is released by the supply ramp rather than by the drains.

   The 30 Hz tail at the corners is the servo's own approach from where
   its power-up aids leave VTUNE, with a time constant of about 20 ms.
   Without the replica_outp reset during the vbp assist a schematic
   prototype settled in 18.7 ms at ss_cold, but at ff_hot VTUNE was still
   14 % low at 60 ms (30 Hz ramp, schematic replica bias).

vcgen pull-up from vbn
   vcgen now pulls vc up with a fixed 4.7 nA copied from vbn units, and
   pulls it down with four times side a less a fixed 16.6 nA, which idles
   at the pull-up current. On the 61 pF of M2 gates vc can then rise at no
   more than 0.08 V/ms, under half the rate at which a drain can follow
   (M3's 0.6 nA into 3.4 pF), and the two rates track because both currents
   come from vbn. The pull-up depends on no state, so it adds no operating
   point. With the nodesets of the previous vcgen, bench ``core`` reads a
   gm ratio of 4.046 at tt and bench ``supply`` 174.9 and 406.3 nA at
   ss_cold. The limit cycle is gone. The range changes settle in 15.5 ms
   (to the 120 Hz range) and 4.3 ms (back to the 30 Hz range) (bench
   ``range_changes``, tt), and after the supply ramp the state common
   modes of the 30 Hz range are in place within 15 to 18 ms at tt, ss_cold
   and ff_hot (bench ``startup``). The servo step reads 2.83 % and the cmfb
   margin 55.8° (bench ``stability``, tt). The supply rises by about 7 nA.
   vcgen's offset grows from 4.5 to 5.1 mV at tt and from 6.9 to 11.2 mV at
   ff_hot, which the servo takes up, because the replica cell runs on the
   same vc. These runs were made on the schematic with the extracted core,
   before the design point moved by 4.5 % (below).

   VTUNE was still outside 2 % at 60 ms on the 30 Hz range at every corner
   (3.5 % low at tt, 10 % high at ss_cold, 13 % low at ff_hot). The replica
   cell's drains come up late, at about 9 ms at tt, because its h nodes are
   coupled up at power-up and its drains then rise at 1.8 nA into 24 pF.
   Until then the servo integrates too much replica current, VTUNE dips to
   12 mV against its final 20.9 mV, and it recovers with the servo's time
   constant of 20 to 27 ms on that range. With vc from an ideal source
   (vtune_sel less VSG) VTUNE entered its 2 % only at 46 ms at tt, and at
   ss_cold it was still falling at 60 ms (30 Hz ramp of the startup deck,
   vcgen replaced in a copy of the deck).

Servo integrator after the vcgen change
   The servo integrator was 40 pF because with 20 pF the 30 Hz loop rang
   against vcgen at ss_cold. With vc slewing no faster than the drains,
   that ringing is gone, so the integrator is now 13 pF. After the supply
   ramp the 30 Hz range settles in 16.1, 47.4 and 36.1 ms at tt, ss_cold
   and ff_hot, and the 120 Hz range in 14.3, 15.0 and 19.2 ms (bench
   ``startup``). A 10 % step of ibias moves VTUNE past its final value by
   0.05, 8.97 and 0.04 % (bench ``stability``), against 2.83 and 2.97 % at tt
   and ss_cold with 40 pF. 20 pF settled in 37.5 ms at tt, 58.9 ms at
   ss_cold and not within 60 ms at ff_hot, where VTUNE still approached its
   final 26.6 mV with a time constant of about 15 ms. Every run is on the
   schematic with the extracted core and the vcgen pull-up.

   The regulation figure at ss_cold moves with the integrator: 72.6 % with
   40 pF, 68.5 % with 20 pF and 55.4 % with 13 pF (bench ``stability``,
   cell b4 on the 120 Hz range), against 54.9 % with the vcgen before its
   change. How the integrator reaches that figure was not traced.

Design point after R1's copy
   With R1's current from master units V\ :sub:`R` follows R1 over the
   corners. It reads 111.5 mV at ss_cold against 100.2 mV with the old copy
   from vbp units (operating point of the bias bench's deck, ss_cold, 30 Hz
   range), which had carried less current there and hidden part of the RC
   spread. The filter then peaked at 19.47 and 77.88 Hz at ss_cold, below
   both windows, and at 37.56 and 150.0 Hz at ff_hot (bench ``response``,
   extracted core, vcgen before its change). The synthesis now sizes G for
   4.5 % above 28.5 Hz, and the same bench reads 29.36 and 117.28 Hz at
   tt, 20.51 and 82.01 Hz at ss_cold (20.22 and 80.93 Hz with the input
   common mode 50 mV low) and 39.38 and 157.45 Hz at ff_hot (39.49 and
   157.50 Hz at the worse common mode). 4 % gave 19.95 Hz at ss_cold with
   the low common mode, because the cells at the least unit width keep
   their G and only their node capacitors shrink. Lowering every node
   capacitor instead of raising G left x6 with a MIM share of 0.498, below
   the synthesis rule of one half.

R1's current copy
   R1's 5 nA came from fourteen pairs of the vbp diode's units, but the vbp
   diode's sinks are not master units, so R1's share of the reference moved
   with the skew of the NMOS against the PMOS. At fs with low passives it
   carried 4.39 nA and the filter peaked at 42.8 and 170.9 Hz, outside both
   windows (bench ``response``, extracted core, schematic variant of the
   bias). Five master units now feed a diode of five PMOS pairs, and ten
   pairs of the same unit (w = 5 um, l = 20 um, twice in series) mirror it
   into R1. The same case reads 37.35 and 150.30 Hz, and sf with high
   passives 21.65 and 85.94 Hz (bench ``response``, corners fs_rc_low and
   sf_rc_high of ``benches/crossings.toml``, extracted replica bias and
   cell). The supply rises by 2.5 nA, and the replica bias shrinks from
   0.177 to 0.170 mm\ :sup:`2` because the new pairs are a quarter of the
   width of the vbp units.

Replica M4 at fast and cold
   With four copies of M2 and its sink a side, the copies took all 2.4 nA
   of the replica's p side at ff, 1.8 V, 0 C with high passives on the
   30 Hz range. M4 was off, the servo set the cells' V\ :sub:`DS` 1.7 mV
   too high, and fc_ratio read 3.75. Three copies take 1.8 nA, which leaves
   M4 about 0.6 nA there, and fc_ratio reads 4.049 (bench ``response``, corner
   ff_cold_rc_high, extracted). The price is in the replica offset. Each
   side carries about 6.5 times the output current, so a drain mismatch
   δ moves the output by 6.5 δ/V\ :sub:`DS`, and δ grows as the square root
   of the copies taken away. The replica offset reads 0.0481 of sigma over
   mean against 0.05, from 0.0296 with four copies (bench
   ``cell_mismatch``, tt, 30 samples, extracted replica cell). Twice the
   replica strings with four copies would hold the offset, but by estimate
   they cost about 25 nA of supply on the 120 Hz range and 17000
   um\ :sup:`2`.

Bench times
   The whole ``.ci/run`` on a clean clone of commit 837e9b3 took 15.8
   minutes on 8 cores and 95.0 CPU minutes (user and system time of the
   run, from ``time``), and ``signoff run`` ended SIGNOFF OPEN with
   regulation_stability as its only open row. A repeat on commit df1cc95,
   which changed only documents and the pending list, gave the same
   figures in 15.0 minutes and 90.3 CPU minutes. Each ngspice run is
   single-threaded, so its wall-clock time in that run stands for its CPU
   time. The table sums them by bench over the runs that ``signoff run``
   makes (the time between the deck's and the log's last writes).

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Sum (min)
        - Longest run (min)
      * - offset
        - 30
        - 15.4
        - 0.7
      * - startup
        - 3
        - 13.9
        - 5.7 (ff_hot)
      * - stability
        - 3
        - 13.5
        - 4.8 (ff_hot)
      * - thd
        - 6
        - 9.7
        - 1.8
      * - supply
        - 3
        - 8.8
        - 3.1
      * - impulse
        - 5
        - 7.3
        - 1.6
      * - cell_mismatch
        - 30
        - 5.7
        - 0.3
      * - response
        - 9
        - 3.0
        - 0.4
      * - cell_loop, cell_rout and noise
        - 7
        - 1.5
        - 0.3

   The rest, about 16 CPU minutes, goes to the tests, the layout, the
   drawn core's sign-off, the model bench and the two circuit faults. The
   run before it, on commit 107001f, took 105.4 CPU minutes. The supply
   bench without its guesses (13.5 to 8.8 minutes) and the thd transient
   over four periods in place of six (15.6 to 9.7 minutes) account for the
   difference, while the fault whose patch had failed there added its runs.

   A clean-clone run of commit 7ceb823 made beside ``make crossings`` lost
   about 20 ngspice runs of benches offset, supply, stability and thd to
   SIGKILL (exit code -9) at one moment, most likely the memory of some
   twenty whole-filter simulations at once, and took 160 CPU minutes. CI
   must run alone, and its figures come from a run made alone.
