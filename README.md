# aalwaveletfilter

aalwaveletfilter is a sixth-order gm-C filter for an implantable cardiac monitor on SKY130. Its impulse response is the first derivative of a Gaussian (gauss1), so the filter output is the wavelet transform of an intracardiac electrogram at one scale. A range pin selects a centre frequency of 30 Hz or 120 Hz. The filter is fully differential, and every transconductor is a Delta-gm cell whose input devices sit in strong-inversion triode. One tuning voltage, VTUNE, sets every cell's transconductance; a replica cell servoes it against a res_high_po resistor that carries a copy of the reference current.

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

Figures come from `signoff run` of both configurations on a clean clone of the design as committed here (ngspice 45, the kit's models). Every whole-filter bench simulates the replica cell and the replica bias from their extracted layout (capacitance only) and the rest from the schematic with estimated wire loads. Rows not met stand in `signoff/pending` with their reasons; at this cut several corners are open.

| row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| fc_30 | 19.5 to 40.5 | 28.38 | 19.68 | 38.33 | Hz |
| fc_120 | 78 to 162 | 113.4 | 78.8 | 558 (open) | Hz |
| fc_ratio | 3.84 to 4.16 | 3.995 | 4.004 | 14.56 (open) | |
| l2_error, worse range | at most 15 | 6.87 | 8.65 | 16689 (open) | % |
| thd_100mvpp | at most -36 | -92.1 | -8.8 (open) | -82.7 | dB |
| thd_150mvpp (stretch) | at most -40 | -86.6 | | | dB |
| supply_30 at 1.8 V, 27 C | at most 220 | 188.8 | 176.8 | 208.9 | nA |
| supply_120 at 1.8 V, 27 C | at most 520 | 440.2 | 410.3 | 485.0 | nA |
| noise_30 (stretch) | at most 700 | 75.0 | | | uV/rtHz |
| offset_30, sigma of 30 samples | at most 30 | 8.41 | | | mV |
| offset_120, sigma of 30 samples | at most 30 | 5.14 | | | mV |
| fc_30 of every mismatch sample | 19.5 to 40.5 | 24.86 to 30.93 | | | Hz |
| cmfb_stability | at least 45 | 46.6 | not finished | 31.3 (open) | deg |
| servo_stability | at most 20 | 3.5 | not finished | not finished | % |
| regulation_stability | at most 20 | 39.8 (open) | | | % |
| core_gm_ratio, extracted core | 3.84 to 4.16 | 4.05 | 4.03 | 4.07 | |

The drawn core (replica cell 360 x 332 um, replica bias 448 x 306 um) is clean in Magic's and KLayout's DRC and matches its schematic in netgen; its configuration ends SIGNOFF PASS. The whole-filter configuration ends SIGNOFF FAIL until the pending list covers every open item and OPEN after that; the start-up and stability decks run into their time-outs at some corners, and the whole run takes about 85 minutes on 8 cores.

![layout of the drawn core](doc/layout.png)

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
