* testbench fixture of the Verilog-A model, as benches/fixture.spice around the transistors
.param range_sel=0

ndut inp inn outp outn vcm ibias range vdd 0 aalwaveletfilter_model

* reference current from a source at vdd
iref vdd ibias dc 10n
rref vdd ibias 10g

* input source impedance, 100 kohm per side from srcp and srcn
rsrcp srcp inp 100k
rsrcn srcn inn 100k

* next-stage load
cloadp outp 0 1p
cloadn outn 0 1p
