# aalwaveletfilter

aalwaveletfilter is a sixth-order gm-C filter for an implantable cardiac monitor on SKY130. Its impulse response is the first derivative of a Gaussian (gauss1), so the filter output is the wavelet transform of an intracardiac electrogram at one scale. A range pin selects a centre frequency of 30 Hz or 120 Hz. The filter is fully differential, and every transconductor is a Delta-gm cell whose input devices sit in strong-inversion triode. One tuning voltage, VTUNE, sets every cell's transconductance; a replica cell servoes it against a res_high_po resistor and a reference current.

```
                 range            ibias (10 nA)
                   |                    |
   +---------------v--+   vtune_m  +----v--------------------------+
   | range_divider    |<-----------| replica_bias: R1, servo,      |--> vcm, vbp,
   | x1 or x1/4       |            | 4:1 target switch             |    vbnc, vbcm
   +--------+---------+            +----^--------------------------+
            | vtune_sel                 | replica deltagm cell
            v                           |
         vcgen ------------- vc --------+--------> every deltagm cell
 inp/inn --> b2 --> x2        b4 --> x4
   x1 <=> x2 <=> x3 <=> x4 <=> x5 <=> x6 --> outp/outn
   each xk: floating cap_mim_m3_1 and a cmfb;   x6: damping cell d
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, gates only; common mode vcm ± 50 mV |
| outp, outn | out | state x6; at most 1 pF per side and no DC load |
| vcm | out | common-mode reference for the source that drives inp and inn: 0.71 V at ss_cold, 1.03 V at tt, 1.37 V at ff_hot |
| ibias | in | 10 nA reference current into the IP, from a source at vdd |
| range | in | 0 selects the 30 Hz range, 1 the 120 Hz range; CMOS levels |

## Results

Every figure comes from the schematic (estimated wire loads, junction areas on every device) in ngspice 45 with the kit's models, at tt (1.8 V, 27 C) unless a corner is named. Each was printed by `signoff sim signoff/aalwaveletfilter.toml BENCH --corner CORNER` on the design as committed here, and `signoff run` on a clean clone gave the same figures; the bench is named in the last column. Rows not yet met at every corner stand in `signoff/pending` with their figures.

| row | limit | tt | ss_cold | ff_hot | unit | bench |
|---|---|---|---|---|---|---|
| fc_30 | 19.5 to 40.5 | 28.35 | 20.96 | 37.14 | Hz | response |
| fc_120 | 78 to 162 | 115.6 | 85.1 | 154.0 | Hz | response |
| fc_ratio | 3.84 to 4.16 | 4.077 | 4.062 | 4.146 | | response |
| l2_error, function_tt | at most 15 | 6.98 | 4.39 | 10.79 | % | impulse |
| thd_100mvpp | at most -36 | -75.4 | -77.2 | -72.5 | dB | thd |
| thd_150mvpp (stretch) | at most -40 | -67.6 | | | dB | thd |
| supply_30 at 1.8 V, 27 C | at most 220 | 187.7 | 178.6 | 206.4 | nA | supply |
| supply_120 at 1.8 V, 27 C | at most 520 | 516.4 | 501.0 | 547.5 | nA | supply |
| noise_30 (stretch) | at most 700 | 316.8 | | | uV/rtHz | noise |
| offset_30, sigma of 30 samples | at most 30 | 109.4 | | | mV | offset |
| offset_120, sigma of 30 samples | at most 30 | 31.1 | | | mV | offset |
| cmfb_stability | at least 45 | 71.7 | 70.0 | 69.7 | deg | stability |
| servo_stability | at most 20 | 0.011 | 0.005 | 0.018 | % | stability |
| regulation_stability | at most 20 | 9.9 | 8.6 | 15.2 | % | stability |
| startup (supply ramp on each range) | at most 50 | 37.4 | 60 (not settled) | 60 (not settled) | ms | startup |

The servo figure is the excursion of VTUNE past its final value after a 10 % step of ibias, in % of that value, because VTUNE is designed not to follow ibias. The regulation figure is the swing of the input cells' drains past their final value after a 20 mV input step with 100 us edges, in % of the main excursion. The start-up figure is the time from the start of a 1 ms supply ramp until VTUNE (read as vdd − vtune_sel), vcm and every state common mode stay within 2 % of their operating-point values.

The impulse response of the transistor filter against the best-fit H(s) at tt, and its frequency response on both ranges (bench runs at tt as above; drawn by `aal/plots.py`, which `make plots` runs):

![impulse response](doc/impulse.png)

![frequency response](doc/response.png)

## Use

Set up the Python packages, draw the core, then run the whole sign-off of both configurations:

```
python3 -m pip install -r requirements.txt
make layout
signoff run signoff/aalwaveletfilter_core.toml
signoff run signoff/aalwaveletfilter.toml
```

The tests (pytest on the synthesis, the device tables and the impulse-response fit):

```
make test
```

`make tables` and `make synth` regenerate the device tables and the ladder sizes, `python3 -m aal.nodeset` the operating-point guesses of the benches (after any change to the cells), `make bench BENCH=impulse CORNER=tt` runs one bench at one corner, and `make plots` redraws the two plots of the results from fresh tt runs. `make crossings` and `make range_changes` run the long sweeps outside CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, netgen, KLayout and the sky130A PDK under `PDK_ROOT`. `signoff run signoff/aalwaveletfilter.toml` runs every bench at the tt, ss_cold and ff_hot corners and the mismatch samples, with the drawn core extracted, and holds each figure to the specification's limits in `signoff/aalwaveletfilter.limits.toml`. `signoff run signoff/aalwaveletfilter_core.toml` holds the drawn core (the replica cell and the replica bias) to Magic's and KLayout's DRC, netgen's LVS and the row core_gm_ratio on its extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `filter_core.spice` and `aalwaveletfilter.spice` are the core and the top, `ladder_sizes.spice` is generated by `aal/synth.py` |
| `layout/` | `draw_core.py`, the gdstk script that draws the replica cell and the replica bias |
| `benches/` | ngspice decks, one per bench that the sign-off runs, the one-cell decks `cell_*.sp`, the crossing configuration and the nodesets generated by `aal/nodeset.py` |
| `aal/` | device tables, ladder synthesis and the impulse-response fit |
| `tables/` | generated device tables and the ladder table |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
