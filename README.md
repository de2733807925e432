# devtank

devtank is a 2.4 GHz LC voltage-controlled oscillator IP on SKY130 for the synthesizer of a wireless microcontroller. An NMOS-only cross-coupled pair drives a 6.0 nH differential tank that is tuned by a coupled pair of inversion-mode nfet_01v8 varactors and switched between two bands by one MIM capacitor. The two bands together cover 2.25 to 2.65 GHz at every corner. Two source followers drive the divider input. The core (pair, varactors, band switch, fixed capacitance and tail) is drawn by a short gdstk script and signed off on its Magic extraction. A counter-based band search in SystemVerilog (band_search) picks the band for the synthesizer from two counts of the divided VCO. The pair is sized by the Andronov-Hopf method of "Bifurcation Analysis of an LC Tank VCO Including the Variable Capacitance" (Sections 5 to 6.1), from gm/ID and capacitance tables that ngspice sweeps of nfet_01v8 produce.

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

Every figure in the table below comes from one run of `signoff run signoff/devtank.toml` at the five corners of the specification (tt 1.8 V 27 C, ss_hot 1.71 V 85 C, ss_cold 1.71 V -40 C, ff_hot 1.89 V 85 C, ff_cold 1.89 V -40 C), in which vco_core is simulated from its Magic extraction (capacitance only, fingers merged and each MIM's double-counted plate overlap removed except on the vtune bypass) and the inductor, bias and buffer from their schematics, except core_band_top, which comes from `signoff run signoff/vco_core.toml` (extracted core alone, with Magic's netlist unmerged). The model rows compare devtank's model (`python -m devtank.model`) with a transient of that same circuit at six points of each corner, and the phase noise is the model's estimate from .noise device noise. The datasheet gives every figure with its limit, worst corner, source and run.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| Lowest frequency of the low band | at most 2.25 GHz | 2.143 | 2.219 (ff_hot) | extracted layout | met |
| Highest frequency of the high band | at least 2.65 GHz | 2.777 | 2.690 (ss_hot) | extracted layout | met |
| Overlap of the bands | at least 50 MHz | 127 | 88 (ss_hot) | extracted layout | met |
| Kvco, points 0.1 V apart | at most 600 MHz/V | 493 | 513 (ff_cold) | extracted layout | met |
| Tank amplitude, differential | at least 0.5 V | 1.303 | 1.207 (ss_hot) | extracted layout | met |
| Core device stress, every transistor (band switch gate to drain) | at most 2.0 V | 1.885 | 1.970 (ff_cold) | extracted layout | met |
| Buffered output amplitude, typical | at least 0.2 V | 0.629 | 0.629 (tt) | extracted layout | met |
| Buffered output amplitude | at least 0.2 V | 0.629 | 0.621 (ss_hot) | extracted layout | met |
| Start-up time to 90% | at most 50 ns | 6.7 | 10.4 (ss_hot) | extracted layout | met |
| Start-up time, 10 mismatch samples | at most 50 ns | | 7.5 (tt, sample 4) | extracted layout | met |
| Supply current, typical | at most 5.2 mA | 4.23 | 4.23 (tt) | extracted layout | met |
| Model amplitude against the extracted core | at most 15% | 10.4 | 10.4 (tt) | model against the extracted core | met |
| Phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | -116.2 | -115.0 (ff_cold) | model estimate with the tail's pushing term | met |
| Third harmonic of the tank (stretch) | at most -25 dBc | -33.4 | -33.4 (tt) | extracted layout | met |
| Band search failures around the model, five corners' curves | 0 | 0 | 0 | logic (Icarus) around the model | met |
| Band search unknown output bits in reset | 0 | 0 | 0 | logic (Icarus) | met |
| Band search on the whole circuit, wrong band or count | 0 | 0 | 0 (every corner) | extracted layout, RTL in d_cosim | met |
| Flow routing and antenna violations | 0 | | 0 | stock OpenROAD flow | met |
| Worst slack at the slow Liberty corner, 5% derate | at least 0 ns | | 0.336 (hold) | stock OpenROAD flow | met |
| Worst slack at the fast Liberty corner, 5% derate | at least 0 ns | | 0.177 (hold) | stock OpenROAD flow | met |
| Top of the high band, core alone | at least 2.65 GHz | 2.756 | 2.673 (ss_hot) | extracted layout | met |
| Band-change settling, 50 ns after the edge, worse direction | at most 1% | 0.027 | 0.456 (ss_cold, low to high) | extracted layout | met |
| Band search margin inside both bands, five corners' curves | at least 28 MHz | 68.4 | 48.9 (ss_hot) | logic (Icarus) around the model | met |
| Band search unknown output bits in reset, flow netlist | 0 | | 0 | flow netlist (Icarus) | met |
| Phase noise from the tail current through the frequency pushing | at most -114 dBc/Hz | -118.7 | -116.7 (ff_cold) | model estimate | met |
| Varactor gate mean against vvar | at most 3 mV | 0.61 | 1.49 (ss_cold) | extracted layout | met |
| vtune ripple, peak to peak | at most 10 mV | 7.1 | 9.5 (ff_cold) | extracted layout | met |
| Tail current, low band | 2.47 to 2.73 mA | 2.59 | 2.57 (ss_hot) | extracted layout | met |
| Tail current, high band | 2.09 to 2.31 mA | 2.15 | 2.14 (ss_hot) | extracted layout | met |
| Enable edge to 90% tail current | at most 3 ns | 0.48 | 0.90 (ss_cold) | extracted layout | met |
| Tail current with en low | at most 1 uA | 0.004 | 0.174 (ss_cold) | extracted layout | met |
| Buffer current with en low | at most 1 uA | 0.006 | 0.007 (ss_hot) | extracted layout | met |

The last eleven rows are the design's own. The band search's logic bench made 45431 checks with no failure, and the datasheet gives its threshold's margin on the tune bench's transistor points too. On the whole circuit at every corner, with the RTL running in d_cosim at W = 64, the measuring search picked the low band for a 2.26 GHz target and the selection the high band for 2.64 GHz, with each count within 0.85 of the run's own. The stock OpenROAD flow places and routes band_search in 8572 um2 (790 cells) with no violation.

The phase-noise estimate adds three terms at each tuning point: Leeson's tank noise, the varactor gates' bias noise and the frequency pushing by the tail current's noise. The tail current sets the amplitude and the amplitude moves the frequency, by up to 103 MHz/mA (ff_cold, taken from the whole VCO with the tail current stepped by 1%), so the tail current's noise near the offset becomes phase noise. A filter on the tail's bias (800 kOhm onto 36 pF) and degenerated current devices keep that noise at 1 MHz to 16.7 to 23.4 pA/rtHz over the corners and bands (model bench), and the pushing term to -116.7 dBc/Hz at worst.

signoff/pending lists every row and part that is not met or not built yet, with its reason. It holds two entries. A planted fault against the stretch row phase_noise can never be caught, because the sign-off judges no stretch row, so an own check of the model's tail deck (`python -m devtank.model tail`, the tail current's noise at 1 MHz at tt against its 28 pA/rtHz budget) catches the filter's fault instead. The other is the vtune bypass plates, whose double-counted plate overlap stays in the simulated extraction because the sign-off refuses a netlist that holds under half of Magic's capacitance. With that overlap removed too, the vtune ripple reads 9.95 mV at ff_cold (design notes).

![vco_core layout](doc/layout.png)

The core (`make layout`, layout/vco_core.py) is clean in the sign-off's DRC (Magic's full rules and the kit's sky130A_mr.drc in KLayout) and matches its schematic in netgen. `make kit-drc` also runs the kit's sky130A.lydrc with its front-end rules on, which codes the npc enclosure of a poly contact (licon.15) that the other two leave out: no marker of the core breaks a rule there. The deck marks 172 shapes under licon.7, licon.12, m2.3ab, m3.3ab and m4.5ab that keep those rules as the kit's periphery rules state them; the check tests each one (layout/kit_drc.py says how).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | The inductor centre tap is tied to vdd inside the IP. |
| en | input | 1.8 V CMOS | High enables the tail and the buffer. The bias mirror, the filtered vbn, vvar and vmid stay on while en is low, and the supply draws 0.40 to 0.45 mA (0.42 mA at tt, bias bench). |
| band | input | 1.8 V CMOS | Low selects the low band. The frequency is within 1% 50 ns after a change and settles its last few MHz over about 100 us. |
| vtune | input | 0.4 to 1.6 V | Loop-filter output. 18 pF to vss inside the core. Behind a 1 kOhm source it ripples by at most 9.5 mV peak to peak (tune bench, ff_cold). |
| iref | input | 20 uA | Sunk by the bias block. Turn it on with en low for at least 10 us before en rises, so that the tail's bias filter settles while it is bypassed. |
| outp, outn | output | 0.78 to 1.30 V mean while oscillating (model bench transient, five corners) | Each drives 150 fF, the divider input included. |

## Band search

band_search (logic/band_search/) picks the band for the synthesizer. A measuring search counts fdiv, the VCO divided by 32, over a window of 512 reference cycles in the low band and then in the high band with vtune held at 1.0 V, and selects the low band when target <= fL + (37/128) (fH - fL). A selection decides from the held counts on the second clk edge after start, so the synthesizer runs one measuring search after power-up (about 36 us) and a selection for each channel.

| Port | Direction | Width | Notes |
|---|---|---|---|
| clk | input | 1 | Reference clock, 32 MHz. Every output is registered on it. |
| rst_n | input | 1 | Asynchronous reset, active low, released synchronously. |
| fdiv | input | 1 | VCO divided by 32 (64 to 90 MHz), asynchronous to clk. It may stop. |
| start | input | 1 | One-cycle pulse that starts a search, ignored while busy. |
| measure | input | 1 | With start: high measures and selects, low selects from the held counts. |
| target | input | 12 | f x 512 / (32 x 32 MHz): 1125 to 1325 for 2.25 to 2.65 GHz. |
| band | output | 1 | To the band pin. It holds its value outside a search. |
| busy, done | output | 1 | done is a one-cycle pulse at the end of a search. |
| error | output | 1 | With done: target out of range, a count outside 1000 to 1500, the band step outside 105 to 150 counts, a pause of fdiv of two clk cycles (62.5 ns) or more during a window, or no valid held counts. band then returns to its value before the search. |
| count_low, count_high | output | 12 | The last measuring search's counts. |

From at least 100 us before a measuring start until done, you must hold en high, iref on, the prescaler at exactly 32 with its modulator stopped, and vtune at 1.0 V with the loop open. iref must also have been on with en low for at least 10 us before en rose, because the tail's bias filter is bypassed only while en is low. Otherwise allow 250 us after iref appears before a measuring start. The logic cannot tell a prescaler ratio of 31 or 33 from a corner shift. A shorter gap of fdiv, or a stop in the last clk cycles of the high window, can end with a normal choice. Such a gap takes at most 4 counts off a window, and a stop for good in the high window's last watched cycle at most 2. At W = 512 that lowers the threshold by at most 5.7 MHz (4 counts of the low window) or 2.3 MHz (4 counts of the high window). The datasheet gives the decision's margin at each corner. The window (W) and the settle time after each band change (SETTLE, 64 cycles) are parameters. The architecture document gives the decision's error budget and the clock-domain crossing.

## Using it

You need the SKY130 kit in `$PDK_ROOT` (sky130A), ngspice with its d_cosim code model, Icarus Verilog (`iverilog`, `vvp`), the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD and Yosys, Python 3.11 with venv, and the sign-off command `signoff`, which the project uses as its sign-off and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The Makefile creates its own virtual environment (numpy, scipy, matplotlib, gdstk, pytest) in `.venv` on first use.

```
make sim                    # the whole VCO at tt on the extracted core, both bands: frequency, tank and output amplitude
make sim CORNER=ss BAND=0   # ss (ss_hot), ff (ff_hot) or any corner name; band 0, 1 or both
make sim CORNER=ff_hot VDD=1.71 PASSIVES=high   # a corner crossed with another supply, TEMP or passive corner
make sim SCHEMATIC=1        # the core's schematic instead, which carries no wiring
make search                 # the band search's logic bench around the model at the five corners
make cosim                  # band_search compiled by Icarus for the whole-circuit run (build/cosim)
make nqs                    # the varactor's channel loss study (trnqsmod = 1 and a split channel), outside the sign-off
make check                  # the tests, then signoff run on every configuration in signoff/
make model CORNER=ff_cold   # the model at one corner, both bands
make datasheet              # doc/datasheet.md and doc/plots from the last make signoff and make nqs
```

`make sim` draws and extracts the core first when the layout or the core's schematic is newer than the extraction, and it spreads the tune bench's 28 runs over up to eight ngspice processes (`--workers N`), each with one thread and a run folder of its own. It prints which netlist ran. In a fresh clone on 8 cores the first `make sim` took 67 s (21 s for the venv, then the layout, the extraction and the tune bench in 46 s), and a second one 45 s. `make search` needs Icarus (`iverilog`, `vvp`) and the tables of `make tables`. `.venv/bin/python logic/flow/flow.py` takes band_search through the stock OpenROAD flow into build/flow (about 2.5 minutes on 2 cores) and prints its violations, the slack at each Liberty corner and the reset test on its netlist. `signoff sim signoff/devtank.toml cosim --corner tt` runs the whole circuit with the search acting at one corner, about 6 minutes on one thread. `make nqs` reruns five tuning points of each band at tt and ff_cold with the varactors' non-quasi-static model switched on and with their channel split, about 4 minutes on 2 cores, and writes build/nqs/study.log, which `make datasheet` reads.

`python -m devtank.sim --bench startup` (or `--bench bias`) runs the start-up or bias bench the same way, and `--step 0.625` reruns the tune bench at another time step. The other targets are `make tables` (nfet_01v8 sweeps at the five corners into build/tables), `make size` (the Andronov-Hopf minimum pair width, the committed sizes beside the sized ones with the reason for each, and the ledger, band edges, averaged amplitude and large-signal Kvco of the design as committed, with and without the silicon varactor loss estimate) and `make test` (pytest alone). `make layout` draws the core into build/layout/vco_core.gds and redraws doc/layout.png, and `make extract` extracts it with Magic (build/extracted/vco_core.spice) and writes the netlist that the sign-off simulates, with each set of parallel fingers merged into one device (build/layout/vco_core_merged.spice). It also takes each MIM's own plate overlap, which Magic counts beside the device, off the wiring between its plates (layout/mim_plates.py), except on the vtune bypass (design notes). `make model CORNER=...` runs the model's block decks at a corner and prints both bands at 0.1 V steps, and `python -m devtank.model --band 1 --vtune 0.8 --corner ff` prints the frequency, amplitude, start-up margin and phase-noise estimate of one point, each marked as a model figure. The model reads the extraction when `make extract` has run, and the C-V table of `make tables`. `make datasheet` writes doc/datasheet.md and its plots from the last `make signoff` and fresh model runs.

## Documents

The documents are in doc/. The datasheet (generated by `make datasheet`) states every figure with its source and run, the pins' behaviour and the model's records. The architecture document describes the blocks, the frequency plan, the model, the layout and the testbenches. The design review keeps the review findings and the run that covers each, the design notes keep the failures met during the design, and the attempt records (doc/attempts/) keep each attempt at a missed row.
