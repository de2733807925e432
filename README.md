# devtank

devtank is a 2.4 GHz LC voltage-controlled oscillator IP on SKY130 for the synthesizer of a wireless microcontroller. An NMOS-only cross-coupled pair drives a 6.0 nH differential tank that is tuned by a coupled pair of inversion-mode nfet_01v8 varactors and switched between two bands by one MIM capacitor. The two bands together cover 2.25 to 2.65 GHz at every corner. Two source followers drive the divider input. The core (pair, varactors, band switch, fixed capacitance and tail) is drawn by a short gdstk script and signed off on its Magic extraction. The pair is sized by the Andronov-Hopf method of "Bifurcation Analysis of an LC Tank VCO Including the Variable Capacitance" (Sections 5 to 6.1), from gm/ID and capacitance tables that ngspice sweeps of nfet_01v8 produce.

```
            vdd                                            vdd
             |                                              |
        +----ct----+                                  +-----+-----+
        | inductor |  6.0 nH diff, Q = 10 at 2.4 GHz  |  buffer   |--> outp  150 fF
        +-tp----tn-+                                  | (source   |--> outn  150 fF
          |      |                                    | followers)|
  +-------+------+-----------------------------+      +-----+-----+
  | vco_core                                   |            | vbuf
  |   xcpair       tp/tn cross-coupled, tail   |   tp, tn --+
  |   varactor     Cc -> nfet pair -> vtune    |            |
  |   band_switch  Cmim - nfet - Cmim, band    |     +------+------+
  |   tank_cap     differential MIM            |<----|    bias     |<-- iref 20 uA
  |   tail         cascoded nfet legs          |     | en, vvar,   |<-- en
  +--------------------------------------------+     | vmid, vbuf  |
        ^ vtune      ^ band                          +-------------+
```

## Results

Every figure below comes from one run of `signoff run signoff/devtank.toml` at the five corners of the specification (tt 1.8 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V -40 C, ff_hot 1.89 V 85 C, ff_cold 1.89 V -40 C), in which vco_core is simulated from its Magic extraction (capacitance only) and the inductor, bias and buffer from their schematics, except core_band_top, which comes from `signoff run signoff/vco_core.toml` (extracted core alone, with Magic's netlist unmerged). The model rows compare devtank's model (`python -m devtank.model`) with a transient of that same circuit at six points of each corner, and the phase noise is the model's estimate from .noise device noise. The datasheet gives every figure with its limit, worst corner, source and run.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| Lowest frequency of the low band | at most 2.25 GHz | 2.145 | 2.220 (ff_hot) | extracted layout | met |
| Highest frequency of the high band | at least 2.65 GHz | 2.779 | 2.695 (ss_hot) | extracted layout | met |
| Overlap of the bands | at least 50 MHz | 139 | 100 (ss_hot) | extracted layout | met |
| Kvco, points 0.1 V apart | at most 600 MHz/V | 493 | 517 (ff_cold) | extracted layout | met |
| Tank amplitude, differential | at least 0.5 V | 1.283 | 1.182 (ss_hot) | extracted layout | met |
| Core device stress (band switch gate) | at most 2.0 V | 1.829 | 1.920 (ff_cold) | extracted layout | met |
| Buffered output amplitude, typical | at least 0.2 V | 0.630 | 0.630 (tt) | extracted layout | met |
| Buffered output amplitude | at least 0.2 V | 0.630 | 0.616 (ss_cold) | extracted layout | met |
| Start-up time to 90% | at most 50 ns | 7.1 | 8.8 (ss_hot) | extracted layout | met |
| Start-up time, 10 mismatch samples | at most 50 ns | | 7.2 (tt, sample 2) | extracted layout | met |
| Supply current, typical | at most 5.2 mA | 4.26 | 4.26 (tt) | extracted layout | met |
| Model amplitude against the extracted core | at most 15% | 7.6 | 7.6 (tt) | model against the extracted core | met |
| Phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | -118.1 | -117.5 (ff_cold) | model estimate | met |
| Third harmonic of the tank (stretch) | at most -25 dBc | -34.5 | -34.5 (tt) | extracted layout | met |
| Top of the high band, core alone | at least 2.65 GHz | | 2.702 (ss_hot) | extracted layout | met |
| Band-change settling, 50 ns after the edge | at most 1% | 0.082 | 0.146 (ss_hot) | extracted layout | met |
| Varactor gate mean against vvar | at most 3 mV | 0.94 | 1.63 (ss_cold) | extracted layout | met |
| vtune ripple, peak to peak | at most 10 mV | 7.1 | 9.2 (ff_cold) | extracted layout | met |
| Tail current, low band | 2.47 to 2.73 mA | 2.59 | 2.53 (ss_cold) | extracted layout | met |
| Tail current, high band | 2.09 to 2.31 mA | 2.19 | 2.26 (ff_hot) | extracted layout | met |
| Enable edge to 90% tail current | at most 3 ns | 0.76 | 0.91 (ss_cold) | extracted layout | met |
| Tail current with en low | at most 1 uA | 0.008 | 0.167 (ss_cold) | extracted layout | met |
| Buffer current with en low | at most 1 uA | 0.006 | 0.007 (ss_hot) | extracted layout | met |

The last eight rows are the design's own. signoff/pending lists every row and part that is not met or not built yet, with its reason. Only the counter-based band search, the specification's later work, is on it.

![vco_core layout](doc/layout.png)

The core (`make layout`, layout/vco_core.py) is clean in Magic's and KLayout's DRC and matches its schematic in netgen.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | The inductor centre tap is tied to vdd inside the IP. |
| en | input | 1.8 V CMOS | High enables the tail and the buffer. The bias mirror, vvar and vmid stay on while en is low, about 0.43 mA at tt (bias bench). |
| band | input | 1.8 V CMOS | Low selects the low band. The frequency is within 1% 50 ns after a change and settles its last few MHz over about 100 us. |
| vtune | input | 0.4 to 1.6 V | Loop-filter output. 18 pF to vss inside the core. Behind a 1 kOhm source it ripples by at most 9.2 mV peak to peak (tune bench, ff_cold). |
| iref | input | 20 uA | Sunk by the bias block. |
| outp, outn | output | 0.80 to 1.31 V mean while oscillating | Each drives 150 fF, the divider input included. |

## Using it

You need the SKY130 kit in `$PDK_ROOT` (sky130A), ngspice, Python 3.11 with venv, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The Makefile creates its own virtual environment (numpy, scipy, matplotlib, gdstk, pytest) in `.venv` on first use.

```
make sim                    # the whole VCO at tt, both bands: frequency, tank and output amplitude
make sim CORNER=ss BAND=0   # ss (ss_hot), ff (ff_hot) or any corner name; band 0, 1 or both
make sim CORNER=ff_hot VDD=1.71 PASSIVES=high   # a corner crossed with another supply, TEMP or passive corner
make sim CORNER=ss EXTRACTED=1   # the same with the drawn core's extraction (after make extract)
make check                  # the tests, then signoff run on every configuration in signoff/
make model CORNER=ff_cold   # the model at one corner, both bands
make datasheet              # doc/datasheet.md and doc/plots from the last make signoff
```

`python -m devtank.sim --bench startup` (or `--bench bias`) runs the start-up or bias bench the same way, and `--step 0.625` reruns the tune bench at another time step. The other targets are `make tables` (nfet_01v8 sweeps at the five corners into build/tables), `make size` (the Andronov-Hopf minimum pair width, the committed sizes beside the sized ones with the reason for each, and the ledger, band edges, averaged amplitude and large-signal Kvco of the design as committed, with and without the silicon varactor loss estimate) and `make test` (pytest alone). `make layout` draws the core into build/layout/vco_core.gds and redraws doc/layout.png, and `make extract` extracts it with Magic (build/extracted/vco_core.spice) and writes the netlist that the sign-off simulates, with each set of parallel fingers merged into one device (build/layout/vco_core_merged.spice). `make sim EXTRACTED=1` then simulates that netlist in place of the core's schematic. `make model CORNER=...` runs the model's block decks at a corner and prints both bands at 0.1 V steps, and `python -m devtank.model --band 1 --vtune 0.8 --corner ff` prints the frequency, amplitude, start-up margin and phase-noise estimate of one point, each marked as a model figure. The model reads the extraction when `make extract` has run, and the C-V table of `make tables`. `make datasheet` writes doc/datasheet.md and its plots from the last `make signoff` and fresh model runs.

## Documents

The documents are in doc/. The datasheet (generated by `make datasheet`) states every figure with its source and run, the pins' behaviour and the model's records. The architecture document describes the blocks, the frequency plan, the model, the layout and the testbenches. The design review keeps the review findings and the run that covers each, the design notes keep the failures met during the design, and the attempt records (doc/attempts/) keep each attempt at a missed row.
