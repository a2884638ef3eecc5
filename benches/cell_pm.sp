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

* Tian probes: a voltage source in each break and a current into M4's gate.
* At low frequency nearly all of that current goes into gp, so the deck keeps
* the share that the source carries and never divides by the rest.
vprobe_big g4p_big gp_big dc 0 ac 0
iprobe_big 0 g4p_big dc 0 ac 0
vprobe_small g4p_small gp_small dc 0 ac 0
iprobe_small 0 g4p_small dc 0 ac 0

.control
save v(vdd) v(gp_big) v(g4p_big) i(vprobe_big) v(gp_small) v(g4p_small) i(vprobe_small)
op
let supply = v(vdd)
set supply = "$&supply"

* phase margin at the last unity crossing of the loop gain
set worst = 360
foreach mv 25 100
  let top = $supply - $mv/1000
  alter vtop dc = $&top
  foreach cell big small
    alter vprobe_$cell acmag = 1
    ac dec 20 10 10meg
    set vplot = $curplot
    alter vprobe_$cell acmag = 0
    alter iprobe_$cell acmag = 1
    ac dec 20 10 10meg
    alter iprobe_$cell acmag = 0
    let tv = -{$vplot}.v(gp_$cell) / {$vplot}.v(g4p_$cell)
    let share = i(vprobe_$cell)
    let loop = (tv * share + share - 1) / (tv * (1 - share) + 2 - share)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac crossing when loop_db=0 fall=last
    meas ac phase find loop_deg at=crossing
    let margin = 180 + phase - 360 * floor((phase + 180) / 360 + 0.5)
    let khz = crossing / 1000
    echo "drain_loop_pm_{$cell}_{$mv}mv_deg = $&margin"
    echo "drain_loop_crossover_{$cell}_{$mv}mv_khz = $&khz"
    if margin lt $worst
      set worst = "$&margin"
    end
  end
end
echo "drain_loop_pm_deg = $worst"
.endc
.end
