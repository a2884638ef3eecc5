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
   and the plan's figure would need about 40 times the current. The filter's
   offset rows show what this costs at the output.

Delta across corners
   The effective Δ of a cell moves with the process corner: a drawn Δ of 1
   reads 1.09, 1.20 and 1.02 at tt, ss_cold and ff_hot, and a drawn Δ of
   0.19 reads 0.22, 0.27 and 0.19 (bench ``cell_gm``). The replica servo
   sets the absolute gm, not Δ, so this shows as coefficient error at the
   corners.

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

Integration
-----------

Bias line meaning
   The first integration fed the cmfb tails (PMOS, gate vbcm) from an NMOS
   diode voltage, so every tail was fully on, the supply drew 587 nA at tt
   and the common-mode loops oscillated in transient while the .ac run still
   looked right. vbcm is defined in one place, the top of
   ``cells/cmfb.spice``, and made to that definition.
