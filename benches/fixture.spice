* testbench fixture: filter with source impedances and output loads
.include cells/aalwaveletfilter.spice

* operating-point guesses, which save about a minute of gmin stepping per solve;
* they follow range_sel, so a bench changes range with alterparam and reset
.param range_sel=0
.include benches/nodeset.spice

xdut inp inn outp outn vcm ibias range vdd 0 aalwaveletfilter

* reference current from a source at vdd
iref vdd ibias dc 10n
rref vdd ibias 10g

* input source impedance, 100 kohm per side from srcp and srcn
rsrcp srcp inp 100k
rsrcn srcn inn 100k

* next-stage load
cloadp outp 0 1p
cloadn outn 0 1p
