Delta-gm cell: transconductance against VDS and temperature, effective delta

.param vtune=0.025 ireg=0.4n vcstep=0 vcmfb0=0.4

* supply and common mode
vdd vdd 0 {vdd}
xv1 v1 vcmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv2 v2 vcmd v1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv3 v3 vcmd v2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv4 v4 vcmd v3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv5 v5 vcmd v4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv6 v6 vcmd v5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv7 vcmd vcmd v6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivcm vcmd 0 10n
ecm vcm 0 vcmd 0 1

* vc from a replica half-cell whose drain sits at vdd - vtune, closed by an ideal amplifier
vtop top 0 {vdd-vtune}
xr2 mr vc top vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3 mr mr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr6 qr mr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr7 gr vbnc qr 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr51 sr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr52 gr vbp sr vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref vdd ref 1.0
bvc vcb 0 v = max(0.2, min(v(vdd) - 0.2, v(ref) + 100*(v(ref) - v(gr))))
.nodeset v(vcb)={vdd-vtune-0.75} v(gr)={vdd-1.0}
* held by a long RC so that the replica loop is frozen in ac and transient runs
rvc vcb vcf 1meg
cvc vcf 0 1
vcs vc vcf dc 0 pwl(0 0 4m 0 4.01m {vcstep})

* vbp from a diode copy of the current-source unit
xb1 b1 vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb2 vbpr vbpr b1 vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibp vbpr 0 {ireg}
evbp vbp 0 vbpr 0 1

vbnc vbnc 0 0.7

* input, 1 V differential ac
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5

* cell under test, outputs held at vcm
xg inp inn op on vc vbp vbnc vcmfb vdd 0 deltagm wa=1.0 wc=0.5 l=140
vop op vcm 0
von on vcm 0
vcmfb vcmfb 0 {vcmfb0}

* lone input stacks with ideal drains, the widths of the cell and a low-delta pair
vdrain drain 0 {vdd-vtune}
vgate gate vcm dc 0 ac 1
vsa sa drain 0
vsc sc drain 0
vsw sw drain 0
vsn sn drain 0
xsa1 sa1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 sa2 gate sa1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa3 sa3 gate sa2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa4 sa4 gate sa3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa5 sa5 gate sa4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa6 sa6 gate sa5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa7 sa gate sa6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc1 sc1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc2 sc2 gate sc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc3 sc3 gate sc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc4 sc4 gate sc3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc5 sc5 gate sc4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc6 sc6 gate sc5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsc7 sc gate sc6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw1 sw1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw2 sw2 gate sw1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw3 sw3 gate sw2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw4 sw4 gate sw3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw5 sw5 gate sw4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw6 sw6 gate sw5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw7 sw gate sw6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsn1 sn1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 sn2 gate sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn3 gate sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4 sn4 gate sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn5 sn5 gate sn4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn6 sn6 gate sn5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn7 sn gate sn6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
* sources are altered rather than reset, because a reset restores the corner temperature
op
let supply = v(vdd)
set supply = "$&supply"
foreach temperature 0 27 70
  option temp=$temperature
  foreach mv 10 25 50 75 100 120
    let top = $supply - $mv/1000
    alter vtop dc = $&top
    alter vdrain dc = $&top
    ac dec 10 1 1k
    let g = real((i(vop) - i(von))/2)
    let gm_a = -real(i(vsa))
    let gm_c = -real(i(vsc))
    let gm_w = -real(i(vsw))
    let gm_n = -real(i(vsn))
    let g_na = 1e9*g[0]
    let delta_cell = 2*g[0]/gm_c[0]
    let delta_devices = gm_a[0]/gm_c[0] - 1
    let delta_pair = gm_w[0]/gm_n[0] - 1
    let phase = 180/pi*cph((i(vop) - i(von))/2)
    let phase_lone = 180/pi*cph(-(i(vsa) - i(vsc))/2)
    meas ac phase_30 find phase at=30
    meas ac phase_120 find phase at=120
    meas ac lone_30 find phase_lone at=30
    meas ac lone_120 find phase_lone at=120
    echo "g_{$mv}mv_{$temperature}c_na_per_v = $&g_na"
    echo "delta_cell_{$mv}mv_{$temperature}c = $&delta_cell"
    echo "delta_devices_{$mv}mv_{$temperature}c = $&delta_devices"
    echo "delta_pair_0p5_0p42_{$mv}mv_{$temperature}c = $&delta_pair"
    echo "phase_30hz_{$mv}mv_{$temperature}c_deg = $&phase_30"
    echo "phase_120hz_{$mv}mv_{$temperature}c_deg = $&phase_120"
    echo "phase_lone_30hz_{$mv}mv_{$temperature}c_deg = $&lone_30"
    echo "phase_lone_120hz_{$mv}mv_{$temperature}c_deg = $&lone_120"
    if $temperature = 27
      let outp_na = 1e9*real(i(vop)[0])
      let outn_na = 1e9*real(i(von)[0])
      echo "i_outp_{$mv}mv_na_per_v = $&outp_na"
      echo "i_outn_{$mv}mv_na_per_v = $&outn_na"
      let gm_per_um = 1e9*gm_c[0]/0.5
      echo "triode_gm_per_um_{$mv}mv_na_per_v = $&gm_per_um"
    end
    if $mv = 25
      let g25 = g[0]
      set g25 = "$&g25"
    end
    if $mv = 100
      let ratio = g[0]/$g25
      echo "ratio_100_25_{$temperature}c = $&ratio"
    end
  end
  op
  let vgo_estimate = v(vdd) - v(vcm)
  echo "vsg_vcm_{$temperature}c_v = $&vgo_estimate"
end
.endc
.end
