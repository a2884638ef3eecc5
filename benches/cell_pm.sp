Delta-gm cell: phase margin of the drain regulation loop in the largest and smallest cells

.include cells/ladder_sizes.spice
.param vtune=0.025 vcstep=0
.include benches/cell_fixture.spice

* Each cell is built from its strings and its drain block as deltagm_NAME
* builds it, with the p side's second-stage output (gp) and M4's gate (g4p)
* apart for the probe. Inputs and outputs sit at vcm.
xbig_strings vcm vcm p_big n_big vdd strings_d
xbig p_big n_big vcm vcm gp_big gn_big g4p_big gn_big vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm
xsmall_strings vcm vcm p_small n_small vdd strings_alpha1f
xsmall p_small n_small vcm vcm gp_small gn_small g4p_small gn_small vc vbp vbn vbnc vcmfb vdd vdd 0 deltagm
vcmfb vcmfb 0 0.4

* reference loop
* Two ideal stages whose loop gain the deck works out from the element
* values. The gate side of the break carries more capacitance than the
* driving side, as M4's gate does, so a voltage ratio alone reads it wrong.
gref_first mid_ref 0 g4p_ref 0 72.8n
rref_mid mid_ref 0 1g
cref_mid mid_ref 0 15.9p
gref_second 0 gp_ref mid_ref 0 72.8n
rref_driver gp_ref 0 100meg
cref_driver gp_ref 0 80f
rref_gate g4p_ref 0 1g
cref_gate g4p_ref 0 120f

* Tian probes: a voltage source in each break and a current into its gate side
vprobe_ref g4p_ref gp_ref dc 0 ac 0
iprobe_ref 0 g4p_ref dc 0 ac 0
vprobe_big g4p_big gp_big dc 0 ac 0
iprobe_big 0 g4p_big dc 0 ac 0
vprobe_small g4p_small gp_small dc 0 ac 0
iprobe_small 0 g4p_small dc 0 ac 0

.control
save v(vdd) v(gp_ref) v(g4p_ref) i(vprobe_ref) v(gp_big) v(g4p_big) i(vprobe_big)
+ v(gp_small) v(g4p_small) i(vprobe_small)
op
let supply = v(vdd)
set supply = "$&supply"

* phase margin at the last unity crossing of the loop gain
set worst = 360
set reference_error = 0
foreach mv 25 100
  let top = $supply - $mv/1000
  alter vtop dc = $&top
  foreach cell ref big small
    alter vprobe_$cell acmag = 1
    ac dec 20 10 10meg
    set vplot = $curplot
    alter vprobe_$cell acmag = 0
    alter iprobe_$cell acmag = 1
    ac dec 20 10 10meg
    alter iprobe_$cell acmag = 0

    * Nearly all of the probe current goes into the driving side at low
    * frequency, so the share into the gate side is never divided by.
    * loop = (tv ti - 1) / (tv + ti + 2) with ti = share / (1 - share)
    let tv = -{$vplot}.v(gp_$cell) / {$vplot}.v(g4p_$cell)
    let share = i(vprobe_$cell)
    let loop = (tv * share + share - 1) / (tv * (1 - share) + 2 - share)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac crossing when loop_db=0 fall=last
    meas ac phase find loop_deg at=crossing
    let margin = 180 + phase - 360 * floor((phase + 180) / 360 + 0.5)
    let khz = crossing / 1000

    strcmp order $cell ref
    if $order = 0
      * exact loop gain, both stages into their loads
      let s = j(2 * pi * real(frequency))
      let mid = @rref_mid[resistance] / (1 + s * @rref_mid[resistance] * @cref_mid[capacitance])
      let joined = 1 / (1 / @rref_driver[resistance] + 1 / @rref_gate[resistance]
      + + s * (@cref_driver[capacitance] + @cref_gate[capacitance]))
      let exact = @gref_first[gain] * @gref_second[gain] * mid * joined
      let error = 100 * vecmax(abs(loop / exact - 1))
      if error gt $reference_error
        set reference_error = "$&error"
      end
      let exact_db = db(exact)
      let exact_deg = 180 / pi * cph(exact)
      meas ac exact_crossing when exact_db=0 fall=last
      meas ac exact_phase find exact_deg at=exact_crossing
      let exact_margin = 180 + exact_phase - 360 * floor((exact_phase + 180) / 360 + 0.5)
      let voltage_db = db(tv)
      let voltage_deg = 180 / pi * cph(tv)
      meas ac voltage_crossing when voltage_db=0 fall=last
      meas ac voltage_phase find voltage_deg at=voltage_crossing
      let voltage_margin = 180 + voltage_phase - 360 * floor((voltage_phase + 180) / 360 + 0.5)
      echo "reference_pm_{$mv}mv_deg = $&margin"
      echo "reference_exact_pm_deg = $&exact_margin"
      echo "reference_voltage_only_pm_deg = $&voltage_margin"
    else
      echo "drain_loop_pm_{$cell}_{$mv}mv_deg = $&margin"
      echo "drain_loop_crossover_{$cell}_{$mv}mv_khz = $&khz"
      if margin lt $worst
        set worst = "$&margin"
      end
    end
  end
end

* The figure is printed only if the probe reads the reference loop within
* 0.1 % at every frequency, so a broken probe leaves the row unmeasured.
echo "reference_error_pct = $reference_error"
if $reference_error lt 0.1
  echo "drain_loop_pm_deg = $worst"
else
  echo "probe arithmetic off on the reference loop, no figure"
end
.endc
.end
