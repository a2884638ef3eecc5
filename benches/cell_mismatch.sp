Delta-gm cell: drain regulation mismatch and input offset of the smallest alpha cell, 30 Hz range

.include cells/ladder_sizes.spice
.param vtune=0.025 vcstep=0
.include benches/cell_fixture.spice

vip inp vcm dc 0
vin inn vcm dc 0

* outputs held at vcm
xcell inp inn op on vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm_alpha1f
vop op vcm 0
von on vcm 0

* sink gate from an ideal common-mode loop, as the cmfb would set it
bcm vcmb 0 v = max(0.1, min(1.2, 0.4 + 1e10*(i(vop) + i(von))))
rcm vcmb vcmfb 1meg
ccm vcmfb 0 1
.nodeset v(vcmb)=0.4

* replica across V_R = 100 mV about vcm, as across R1, outn its own sink diode
* and outp held near the servo node's working point
vrp rinp_s vcm 0.05
vrn rinn_s vcm -0.05
xreplica rinp_s rinn_s rop ron vc vbp vbn vbnc ron vdd vdd 0 replica_cell
vrop rop 0 0.7

.control
* vectors die with their plot, so values carried across operating points are kept as variables
op
let delta = 1000*(v(xcell.p) - v(xcell.n))
echo "delta_mv = $&delta"
let replica_na = 1e9*i(vrop)
echo "replica_outp_na = $&replica_na"
let current = i(vop) - i(von)
set zero_current = "$&current"

* input offset by two secant steps on the differential output current
set trial = 0.001
alter vip dc = 0.0005
alter vin dc = -0.0005
op
let slope = (i(vop) - i(von) - $zero_current)/$trial
set slope = "$&slope"
let offset = -$zero_current/$slope
let plus = offset/2
let minus = -offset/2
set offset = "$&offset"
alter vip dc = $&plus
alter vin dc = $&minus
op
let offset = $offset - (i(vop) - i(von))/$slope
let offset_mv = 1000*offset
echo "input_offset_mv = $&offset_mv"
let g_na = 1e9*$slope/2
echo "g_na_per_v = $&g_na"
.endc
.end
