* VTUNE divider, x1 on range 1 and x1/4 on range 0

.subckt range_divider vtune_m range vtune_sel vdd vss

* string of four matched 2.5 Mohm units, tap one unit below vdd
xr1 vdd tap vss sky130_fd_pr__res_high_po_0p35 l=2510
xr2 tap mid1 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr3 mid1 mid2 vss sky130_fd_pr__res_high_po_0p35 l=2510
xr4 mid2 vtune_m vss sky130_fd_pr__res_high_po_0p35 l=2510

* range inverter, long L to keep crowbar current low on slow edges
xinvp range_bar range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn range_bar range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tap switches; long L keeps the off switch leakage in the fA range
xsquarter vtune_sel range tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfull vtune_sel range_bar vtune_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire-load estimates
cwtap tap vss 5f
cwsel vtune_sel vss 10f
.ends range_divider
