aalwaveletfilter centre-frequency spread: R1, MIM, and a unit string at the bias point
.include cells/ladder_sizes.spice

* R1 as replica_bias draws it, alone
vr r1_test 0 dc 0.1
xr1_1 r1_test r1_1 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_2 r1_1 r1_2 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_3 r1_2 r1_3 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_4 r1_3 r1_4 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_5 r1_4 r1_5 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_6 r1_5 r1_6 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_7 r1_6 r1_7 0 sky130_fd_pr__res_high_po_0p35 l=2510
xr1_8 r1_7 0 0 sky130_fd_pr__res_high_po_0p35 l=2510

* a 50 um MIM square
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias blocks as bench bias wires them, 30 Hz range
vdd vdd 0 {vdd}
iref vdd vbn dc 10n
rref vdd vbn 10g
xbias vbn r1_top replica_in replica_outp replica_outn 0 vtune_m vc vcm vbp vbnc vbcm
+ vdd 0 replica_bias
xreplica r1_top replica_in replica_outp replica_outn vc vbp vbn vbnc replica_outn vdd vdd
+ 0 replica_cell
xdivider vtune_m 0 vtune_sel vdd 0 range_divider
xvcgen vtune_sel vc vbp vbn vbnc vdd 0 vcgen
cvc vc 0 150p
cvbp vbp 0 120p
cvbn vbn 0 150p
cvbnc vbnc 0 230p
cvbcm vbcm 0 20p

* one unit string with its gate at vcm and its drain at VTUNE below vdd, as in a cell
vgate gate vcm dc 0 ac 1
edrain drain_copy 0 vtune_sel 0 1
vdrain drain_copy drain 0
xstring drain gate vdd string_alpha1f

.control
save v(vdd) v(vtune_sel) v(vcm) i(vr) i(vmim) i(vgate) i(vdrain)
tran 100u 20m 0 100u
let r1 = -0.1 / i(vr)[length(time) - 1] / 1e6
echo "r1_mohm = $&r1"
let vtune = 1000 * (v(vdd)[length(time) - 1] - v(vtune_sel)[length(time) - 1])
echo "vtune_30_mv = $&vtune"
let vsg = v(vdd)[length(time) - 1] - v(vcm)[length(time) - 1]
echo "vsg_v = $&vsg"
* small-signal figures at the end of the settling transient
op
ac lin 1 1 1
let mim = abs(imag(i(vmim))) / (2 * pi) / 2500 * 1e15
echo "mim_ff_per_um2 = $&mim"
let gate = abs(imag(i(vgate))) / (2 * pi) * 1e15
echo "unit_string_gate_ff = $&gate"
let gm = abs(real(i(vdrain))) * 1e9
echo "unit_string_gm_na_per_v = $&gm"
.endc
.end
