aalwaveletfilter model: every Delta-gm cell at the bias that the core sets, both ranges
.include cells/ladder_sizes.spice

.param range_sel=0
vdd vdd 0 {vdd}
iref vdd vbn dc 10n
rref vdd vbn 10g
vrange range 0 dc {range_sel * vdd}

* bias chain as in filter_core
xbias vbn r1_top replica_in replica_outp replica_outn range vtune_m vc vcm vbp vbnc vbcm
+ vdd 0 replica_bias
xreplica r1_top replica_in replica_outp replica_outn vc vbp vbn vbnc replica_outn vdd vdd
+ 0 replica_cell
xdivider vtune_m range vtune_sel vdd 0 range_divider
xvcgen vtune_sel vc vbp vbn vbnc vdd 0 vcgen

* Inputs and outputs sit on a buffered copy of vcm, so that no cell current
* reaches the vcm diode. The sinks take the replica's vcmfb line, as in core.sp.
ecm vcm_copy 0 vcm 0 1
vdiff diff 0 dc 0 ac 1
einp inp vcm_copy diff 0 0.5
einn inn vcm_copy diff 0 -0.5
vout out_diff 0 dc 0 ac 0
eholdp holdp vcm_copy out_diff 0 0.5
eholdn holdn vcm_copy out_diff 0 -0.5
ivcm 0 vcm dc 0 ac 0

* the thirteen cells of the ladder, each output held through its own 0 V source
xalpha1f inp inn alpha1f_p alpha1f_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha1f
vp_alpha1f alpha1f_p holdp 0
vn_alpha1f alpha1f_n holdn 0
xalpha1b inp inn alpha1b_p alpha1b_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha1b
vp_alpha1b alpha1b_p holdp 0
vn_alpha1b alpha1b_n holdn 0
xalpha2f inp inn alpha2f_p alpha2f_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha2f
vp_alpha2f alpha2f_p holdp 0
vn_alpha2f alpha2f_n holdn 0
xalpha2b inp inn alpha2b_p alpha2b_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha2b
vp_alpha2b alpha2b_p holdp 0
vn_alpha2b alpha2b_n holdn 0
xalpha3f inp inn alpha3f_p alpha3f_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha3f
vp_alpha3f alpha3f_p holdp 0
vn_alpha3f alpha3f_n holdn 0
xalpha3b inp inn alpha3b_p alpha3b_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha3b
vp_alpha3b alpha3b_p holdp 0
vn_alpha3b alpha3b_n holdn 0
xalpha4f inp inn alpha4f_p alpha4f_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha4f
vp_alpha4f alpha4f_p holdp 0
vn_alpha4f alpha4f_n holdn 0
xalpha4b inp inn alpha4b_p alpha4b_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha4b
vp_alpha4b alpha4b_p holdp 0
vn_alpha4b alpha4b_n holdn 0
xalpha5f inp inn alpha5f_p alpha5f_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha5f
vp_alpha5f alpha5f_p holdp 0
vn_alpha5f alpha5f_n holdn 0
xalpha5b inp inn alpha5b_p alpha5b_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_alpha5b
vp_alpha5b alpha5b_p holdp 0
vn_alpha5b alpha5b_n holdn 0
xd inp inn d_p d_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_d
vp_d d_p holdp 0
vn_d d_n holdn 0
xb2 inp inn b2_p b2_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_b2
vp_b2 b2_p holdp 0
vn_b2 b2_n holdn 0
xb4 inp inn b4_p b4_n vc vbp vbn vbnc replica_outn vdd vdd 0 deltagm_b4
vp_b4 b4_p holdp 0
vn_b4 b4_n holdn 0

.options klu
.control
set num_threads=1
set cells = ( alpha1f alpha1b alpha2f alpha2b alpha3f alpha3b alpha4f alpha4b alpha5f alpha5b d b2 b4 )

foreach range 0 1
  if $range eq 1
    alterparam range_sel=1
    reset
  end

  * bias
  op
  let vtune_mv = 1000 * (v(vdd) - v(vtune_sel))
  let vc_v = v(vc)
  let vcm_v = v(vcm)
  echo "vtune_{$range}_mv = $&vtune_mv"
  echo "vc_{$range}_v = $&vc_v"
  echo "vcm_{$range}_v = $&vcm_v"

  * G and input feedthrough at the centre of the range, 1 V differential in
  if $range eq 0
    ac lin 1 28.5 28.5
  else
    ac lin 1 114 114
  end
  let omega = 2 * pi * frequency
  foreach cell $cells
    let g = real(i(vp_$cell) - i(vn_$cell)) / 2
    let cx = -imag(i(vp_$cell) - i(vn_$cell)) / 2 / omega
    echo "g_{$cell}_{$range} = $&g"
    echo "cx_{$cell}_{$range} = $&cx"
  end

  * output conductance, 1 V differential on the outputs; 1 nA into vcm
  alter vdiff acmag = 0
  alter vout acmag = 1
  alter ivcm acmag = 1n
  ac lin 1 1 1
  foreach cell $cells
    let go = -real(i(vp_$cell) - i(vn_$cell))
    echo "gout_{$cell}_{$range} = $&go"
  end
  let rvcm = real(v(vcm)) / 1n
  echo "rvcm_{$range} = $&rvcm"
  alter vdiff acmag = 1
  alter vout acmag = 0
  alter ivcm acmag = 0

  * large-signal transfer for the linear range, over the swing of the states at 300 mVpp in
  dc vdiff 0 0.3 0.03
  let vd = v(diff)
  set columns = ( vd )
  foreach cell $cells
    let id_$cell = (i(vp_$cell) - i(vn_$cell)) / 2
    set columns = ( $columns id_$cell )
  end
  wrdata model_dc_{$range}.txt $columns
end
.endc
.end
