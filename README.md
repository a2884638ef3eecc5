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
| vcm | out | common-mode reference for the source that drives inp and inn: 0.74 V at ss_cold, 1.06 V at tt, 1.39 V at ff_hot (operating points of the core bench's decks with the extracted core, commit 837e9b3) |
| ibias | in | 10 nA reference current into the IP, from a source at vdd |
| range | in | 0 selects the 30 Hz range, 1 the 120 Hz range; CMOS levels |

## Results

The figures of a whole sign-off are written by `make results` into `doc/results.rst` from signoff's `spec/values.csv`; the committed table is from the clean-clone run of commit 73017fe, and each figure in the prose of `doc/datasheet.rst` names its run. Every whole-filter bench simulates the replica cell and the replica bias from their extracted layout (capacitance only) and the rest from the schematic with estimated wire loads. On that clean clone, `.ci/run` ended with the drawn core at SIGNOFF PASS and the filter at SIGNOFF OPEN in 53.9 minutes and 232.4 CPU minutes, over the budget of 30 minutes and 100 CPU minutes. The open rows are regulation_stability (out of reach) and fc_ratio_mismatch (1.665 % against 1.3 %), both in `signoff/pending`. Start-up after a 1 ns supply step from 0 V reads 33.05 to 44.14 ms at tt, ss_cold and ff_hot and at both supply ends, against 50 ms. `doc/crossings.rst` holds the runs at the crossings of the supply, temperature and process ranges, and `signoff/pending` says how much of `make power_up` has run.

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

`make tables` and `make synth` regenerate the device tables and the ladder sizes, `python3 -m aal.nodeset` the operating-point guesses of the benches (after any change to the cells), `make bench BENCH=impulse CORNER=tt` runs one bench at one corner, and `make plots` redraws the two plots of the results from fresh tt runs. `make crossings`, `make range_changes` and `make power_up` run the long sweeps outside CI; `make power_up` powers the filter up from 0 V with supply ramps of 10 us, 1 ms and 10 ms and the input common mode at vcm and vcm ± 50 mV, at tt, ss_cold and ff_hot.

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
