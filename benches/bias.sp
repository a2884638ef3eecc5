aalwaveletfilter bias blocks alone: VTUNE on both ranges, vcm and vc
.include cells/ladder_sizes.spice

vdd vdd 0 {vdd}
iref vdd vbn dc 10n
rref vdd vbn 10g
vrsel rsel 0 dc 0
brange range 0 v = v(vdd) * v(rsel)

* bias section of filter_core, every block on vdd
xbias vbn r1_top replica_in replica_outp replica_outn range vtune_m vc vcm vbp vbnc vbcm
+ vdd 0 replica_bias
xreplica r1_top replica_in replica_outp replica_outn vc vbp vbn vbnc replica_outn vdd vdd
+ 0 replica_cell
xdivider vtune_m range vtune_sel vdd 0 range_divider
xvcgen vtune_sel vc vbp vbn vbnc vdd 0 vcgen

* gates of the thirteen filter cells and six cmfb on each bias line, at about
* 5.6 fF/um2, so that the bias loops see the core's load
cvc vc 0 150p
cvbp vbp 0 120p
cvbn vbn 0 150p
cvbnc vbnc 0 230p
cvbcm vbcm 0 20p

.control
save v(vdd) v(vtune_sel) v(vcm) v(vc)

* Each range is read at the end of a short transient from its operating
* point, so that an operating point that is not a steady state shows up.
foreach r 0 1
  alter vrsel dc = $r
  tran 100u 20m 0 100u
  let vt = v(vdd) - v(vtune_sel)
  meas tran vtune_end avg vt from=18m to=20m
  meas tran vtune_start avg vt from=0 to=2m
  meas tran vcm_end avg v(vcm) from=18m to=20m
  meas tran vc_end avg v(vc) from=18m to=20m
  let vtune_mv = 1000 * vtune_end
  let drift_pct = 100 * abs(vtune_end - vtune_start) / vtune_end
  if $r eq 0
    set vtune_30 = "$&vtune_mv"
    echo "vtune_30_mv = $&vtune_mv"
    echo "vtune_drift_30_pct = $&drift_pct"
    echo "vcm_30_v = $&vcm_end"
    echo "vc_30_v = $&vc_end"
  else
    let vtune_ratio = vtune_mv / $vtune_30
    echo "vtune_120_mv = $&vtune_mv"
    echo "vtune_drift_120_pct = $&drift_pct"
    echo "vcm_120_v = $&vcm_end"
    echo "vc_120_v = $&vc_end"
    echo "vtune_ratio = $&vtune_ratio"
  end
end
.endc
.end
