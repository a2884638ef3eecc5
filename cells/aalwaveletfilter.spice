* aalwaveletfilter: sixth-order gauss1 wavelet gm-C filter, 30 Hz and 120 Hz scales
.include filter_core.spice

.subckt aalwaveletfilter inp inn outp outn vcm ibias range vdd vss
xcore inp inn outp outn vcm ibias range
+ vcmfb1 vcmfb2 vcmfb3 vcmfb4 vcmfb5 vcmfb6 vcmfb1 vcmfb2 vcmfb3 vcmfb4 vcmfb5 vcmfb6
+ vdd vdd vdd vdd vdd vdd vss filter_core
.ends aalwaveletfilter
