# devtank architecture

devtank is a 2.4 GHz LC VCO for the synthesizer of a wireless microcontroller, on SKY130 at 1.8 V. An NMOS-only cross-coupled pair drives a differential tank made of a lumped 6.0 nH inductor, a series pair of inversion-mode nfet_01v8 varactors behind MIM coupling capacitors, one switched MIM capacitor and a fixed differential MIM capacitor. The band pin selects the low or the high band, and the two bands together cover 2.25 to 2.65 GHz at every corner. A cascoded NMOS tail sets the current, a cascode mirror with enable derives every bias from a 20 uA reference, and two source followers drive the divider input.

```
            vdd                                            vdd
             |                                              |
        +----ct----+                                  +-----+-----+
        | inductor |  6.0 nH diff, Q = 10 at 2.4 GHz  |  buffer   |--> outp  150 fF
        +-tp----tn-+                                  | (source   |--> outn  150 fF
          |      |                                    | followers)|
  +-------+------+-----------------------------+      +-----+-----+
  | vco_core  (drawn, layout/vco_core.py)      |            | vbuf
  |   xcpair       tp/tn cross-coupled, tail   |   tp, tn --+
  |   varactor     Cc -> nfet pair -> vtune    |            |
  |   band_switch  Cmim - nfet - Cmim, band    |     +------+------+
  |   tank_cap     differential MIM            |<----|    bias     |<-- iref 20 uA
  |   tail         cascoded nfet legs          |     | en, vvar,   |<-- en
  +--------------------------------------------+     | vmid, vbuf  |
        ^ vtune      ^ band                          +-------------+
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | The inductor centre tap is tied to vdd inside the IP. |
| en | input | 1.8 V CMOS | High enables the tail and the buffer. |
| band | input | 1.8 V CMOS | Low selects the low band (switched capacitor on, extra tail leg on). |
| vtune | input | 0.4 to 1.6 V | Loop-filter output, 1 kOhm source impedance in the testbenches. 18 pF to vss inside the core. |
| iref | input | 20 uA | Sunk by the bias block. |
| outp, outn | output | 0.78 to 1.30 V mean while oscillating (model bench transient, five corners) | Each drives 150 fF, the divider input included. |

## Blocks

One block is one SPICE file under circuits/. vco_core holds the pair, the varactors, the band switch, the fixed capacitance and the tail, and is the drawn part. Every net that the benches probe, and every net on which a core transistor's drain, gate or source sits (gp, gn, sp, sn, gsw, feed, tail, main, extra, extra_gate), is a net of vco_core itself, so it keeps its name in the extraction.

| Block | Ports | Content |
|---|---|---|
| inductor | tp tn ct vss | Lumped model in the form of the inductor model of "Bifurcation Analysis of an LC Tank VCO Including the Variable Capacitance" (Section 2.1): 3.0 nH and 4.125 Ohm per half, 8 fF across the terminals, 40 fF of oxide to a substrate branch of 600 Ohm in parallel with 60 fF at each terminal. Q is 10 at 2.4 GHz with the substrate loss; the parallel loss is 772 Ohm at 2.15 GHz and 1.2 kOhm at 2.75 GHz. Not drawn. |
| xcpair | tp tn tail vss | Two nfet_01v8, w = 27.58 um, l = 0.15 um, 14 fingers: 3 times the Andronov-Hopf minimum of 9.18 um at ss, 1.71 V, 85 C, low band, 0.4 V, that the first sizing found with a series-loss inductor. With the inductor network as drawn the sizing now finds 8.71 um, and the committed pair is 3.09 times the 8.93 um minimum of the tank as drawn. Tail runs on the odd and the two end columns of the row, tp and tn on alternate even columns (seven each), and the dummy finger at each end sits wholly on tail. |
| varactor | tp tn gp gn vtune vvar vss | Each tank node reaches a varactor gate through five MIM plates of 27.9 um (7.8 pF, ten times the varactor's largest capacitance, so k = Cc/(Cc + Cv) is about 0.91). Varactors w = 190 um, l = 0.5 um, 38 fingers, sources and drains on vtune, body on vss. Gates at vvar through twelve res_high_po segments of 0.35 x 200 um (2.40 MOhm at typical, 2.06 MOhm at ff_cold), so that only about 3.5 fF of the poly capacitance sits on the gate. The coupling plates' bottom plates (met3) face the gates. Ten MIM plates of 30 um (18 pF) bypass vtune to vss. |
| band_switch | tp tn sp sn gsw feed band vmid vdd vss | MIM of 13.8 um (0.39 pF) from each tank node to the switch ends; switch nfet w = 100 um, l = 0.15 um (11 Ohm at ss, 1.71 V, 85 C). The band inverter drives the switch gate to vdd in the low band. Three 12 um MIM plates (0.89 pF at tt) hold gsw against the switch's gate coupling. A feed inverter powered from vmid sets the ends through two 20 kOhm res_high_po: at vss when on, at vmid when off. |
| tank_cap | tp tn vss | Two MIM plates of 7.6 um across the tank in opposite orientation, 0.24 pF differential in all. |
| tail | tail main main_source extra extra_source gate band select vbn vbc vss | Cascoded legs, current devices 1.5 um long over about 0.2 V of degeneration (90 Ohm under the main leg, 495 Ohm under the low-band leg, one 990 Ohm unit to every three fingers) and 0.15 um cascodes: 2.2 mA always, 0.4 mA more in the low band. The gate area and the degeneration (about 0.2 V, which divides every gate-borne noise term by about 2.3) set the legs' own flicker noise at 1 MHz against the phase-noise budget. The low-band leg's cascode gate follows vbc through a transmission gate that is on in the low band (select is the band switch's gate gsw), and an nfet on band holds it at vss in the high band. |
| bias | vdd vss en iref vbn vbc vbuf vvar vmid | pfet mirror from the 20 uA reference (4/4 um nfet pair), a 200 uA intermediate branch into a degenerated replica of the tail's current unit, an 800 kOhm and 36 pF nfet-gate low-pass between that branch and vbn (a pole near 4.9 kHz with the tail's gates), and a 40 uA buffer branch. vbn stays biased and filtered while en is low. en switches the tail at its cascode gates: vbc is driven from a filtered replica node (vcasc, 100 kOhm and 15.5 pF) through a transmission gate and held at vss while en is low, a transmission gate shorts the filter resistor while en is low, and a 0.65 pF capacitor from enb gives back the channel charge that the tail's current devices release onto vbn when their cascodes turn on. en low also turns off the buffer branch. vvar is two nfet diodes at 10 uA (1.44 to 1.62 V over the corners), vmid is a 0.55 vdd divider of about 3.3 kOhm with 3.6 pF, which recovers with a 12 ns time constant after a band change draws the switch ends' charge from it. Both stay on while en is low. 0.40 to 0.45 mA with en low. |
| buffer | vdd vss tp tn vbuf outp outn | Two nfet source followers w = 16 um, l = 0.15 um, each with a 0.6 mA sink; 10.7 fF of input capacitance per side. |

The top cell devtank_vco connects the blocks and carries estimated wire loads outside the core: 10 fF on each tank line, 10 to 20 fF on each bias and tuning line. Inside the core the extraction supplies the wiring, and the core's schematic holds kit devices only.

## Frequency plan

The natural fixed capacitance of the tank (pair, buffer, varactor minimum, switch off-state, inductor, wiring) is about 0.2 pF differential, far below the 0.55 pF that a 6 nH inductor needs for 2.8 GHz. The varactor's large-signal capacitance ratio is about 2 through its coupling capacitor, so without added capacitance the inductor would have to be over 30 nH, which no spiral with Q = 10 reaches at these frequencies. A fixed differential MIM therefore completes the tank. A MIM is linear and has no gate, so the swing neither tunes it nor stresses it. The kit's MIM model moves its area term by 11.5% and its edge by 0.095 um at the cap corners, so every MIM in the tank moves by 12 to 14%. Together with the transistors, this moved every frequency of the schematic by 4 to 4.5% at the slow and fast corners (each corner sets res and cap with its process), so the bands are placed for that spread. On the extracted core the spread is 2.5 to 3.5%, because part of the tank is then wiring, which does not move with the corner.

The drawn core adds about 0.1 pF differential of wiring capacitance at the top of the band, most of it on the varactor gates and the tank lines (see Layout). That capacitance does not move with the cap corner, so trading fixed MIM for it narrows the spread. The simulated extraction leaves out each MIM's own plate overlap, which Magic counts a second time beside the device (design notes), and the fixed and switched plates, 7.6 and 13.8 um, place the bands on that netlist. The table gives the tune bench on the extracted core (`signoff run signoff/devtank.toml`, 1.25 ps step):

| Corner | Low band (GHz) | High band (GHz) | Overlap (MHz) | Tank amplitude (V) | High band, least (V) | High band at 1.0 V (V) |
|---|---|---|---|---|---|---|
| tt | 2.140 to 2.469 | 2.342 to 2.774 | 127 | 1.29 to 1.70 | 1.35 | 1.45 |
| ss_hot | 2.072 to 2.373 | 2.286 to 2.687 | 87 | 1.19 to 1.63 | 1.30 | 1.39 |
| ss_cold | 2.068 to 2.384 | 2.280 to 2.704 | 105 | 1.20 to 1.63 | 1.29 | 1.38 |
| ff_hot | 2.217 to 2.556 | 2.407 to 2.847 | 149 | 1.39 to 1.77 | 1.42 | 1.52 |
| ff_cold | 2.208 to 2.567 | 2.395 to 2.862 | 172 | 1.38 to 1.76 | 1.39 | 1.49 |

The worst bottom of the low band is 2.217 GHz (ff_hot), 33 MHz inside the specification, and the worst top of the high band 2.687 GHz (ss_hot), 37 MHz inside, with 87 MHz of overlap (ss_hot).

## Amplitude, Kvco and stress

The tank amplitude is 1.19 to 1.77 V differential over the corners and the tuning range, with 2.2 mA in the high band and 2.6 mA in the low band. The high band's amplitude rises with frequency, because the inductor's parallel loss grows as the square of frequency. The amplitude smears the varactor's C-V transition over the cycle, which keeps the largest Kvco between 0.1 V points at 460 to 510 MHz/V (ff_cold is the worst).

The stress figure takes the gate-source, gate-drain and drain-source voltage of every transistor in the core's schematic. The largest is 1.80 to 1.97 V over the corners, and the band switch's gate to drain sets it at every corner. In the low band its gate sits at vdd while its ends swing about 0.1 V either side of vss with the tank's common mode at twice the carrier. The gsw decoupling holds the gate itself within about 30 mV of vdd, where without it gsw rose 0.1 V past vdd and put 2.01 V across the band inverter (ff_cold). The pair reaches 1.84 V (ff_hot), the varactor gate vvar + k A/2 - vtune (1.77 V largest, ss_cold) and the tail 1.93 V (ff_cold, the low-band leg's gate switch with band at vdd). The tune bench prints each group's largest figure beside the overall one and names the device and terminal pair of the largest.

## Start-up and enable

The bias brings the tail to 90% within 0.28 to 0.90 ns of the enable edge at the five corners (bias bench), because en switches only the tail's cascode gates from a held node. At the supply crossings (ss at 1.89 V, ff at 1.71 V) it takes 0.28 to 0.64 ns (bias bench at the crossings, outside CI). With a start-up margin (the pair's small-signal conductance over the tank loss, from the model) of 2.48 or more at ss_hot, the 1 uA, 100 ps kick grows to 90% of the final buffered amplitude 4.6 to 10.4 ns after the edge (10.4 ns at ss_hot) on the extracted core.

## Model

The model (devtank/model.py) writes the tank as the second-order system of the first reference, C(v) dv/dt = i(v) - G v - iL with L diL/dt = v, and takes every parameter from block simulations at the corner in question (benches/model/).

| Deck | Run | What the model takes |
|---|---|---|
| pair.sp | Core and bias with the tank held at vdd +/- v/2, v swept over +/-2.2 V, in each band | The pair's delivered current i(v) with the tail as biased, and its slope at zero |
| tank.sp | The whole VCO at its operating point, a differential AC current into the tank, 1.8 to 3.0 GHz, 13 tuning points in each band | The tank's susceptance B(f) and, with the pair's slope added back, its loss G(f), the inductor network and every transistor's loss included; vvar |
| noise.sp | .noise at the same operating points, with the pin source resistors and the reference noiseless | The device noise at the carrier, referred to a current into the tank, and the noise of the varactor gates' mean against vtune from 1 kHz to 100 MHz |
| C-V | The sweep of make tables at the corner | The varactor's charge against gate voltage and vtune, and the MIM capacitance per area |
| tail.sp | .noise of the core and bias with the tank held at vdd, the tail current as the output, 1 kHz to 100 MHz, in each band | The tail current's noise and each device's part of it |
| push.sp | The whole VCO at the 26 tuning points, each run with the tail current alone stepped by 1% up and down (5 ps step, the gates' charge held from a first pass) | Kpush at each point, which the pushing term takes in place of the model's own figure |

The varactor pair's large-signal capacitance at amplitude A is the describing function of its charge through the coupling capacitor, with the gate mean held at vvar and the drawn core's gate and plate loads (devtank/tank.py, shared with the sizing). The model adds its change from the small-signal value to the measured susceptance, so the frequency is the zero of B(f) + 2 pi f (Ceff(A) - Ceff(0)). The amplitude is the first-order average (Section 6.1): the fundamental of i(A cos t) over A equals G at that frequency, iterated with the frequency. The start-up margin is the pair's small-signal conductance over G. Between the 0.1 V points of the decks the model interpolates the measured part linearly and evaluates the varactor at the exact vtune, so its Kvco at 10 mV steps has no kinks at the table's grid.

The phase noise is Leeson's estimate, 2 F k T / P (1 + (f / (2 Q fm))^2), with P = A^2 G / 2, the loaded Q = f / (2 G) dB/df taken from the .ac run, and F the tank-referred device noise over 4 k T G. The gates' noise adds Kvco^2 S / (2 fm^2), and the tail current's noise adds (Kpush in)^2 / (2 fm^2) through the frequency pushing (below). The estimate leaves out the flicker noise's upconversion, the tail's noise at twice the carrier and the cyclostationary weighting of the pair's noise, and it takes the device noise at the operating point rather than over the cycle. It is therefore an estimate.

**Phase noise from the tail's low-frequency noise.** The tail current sets the amplitude, and the amplitude moves the frequency through the core's large-signal capacitance, so a step of the tail current moves the frequency by Kpush, about 62 MHz/mA at tt in the high band at 1.0 V and up to about 100 MHz/mA at 1.2 to 1.4 V. More tail current always lowers the frequency. Any noise of the tail current near the offset becomes frequency noise, L(fm) = 10 log10( (Kpush in(fm))^2 / (2 fm^2) ). The white terms add to about -117 dBc/Hz, so the row with 2 dB of margin leaves the pushing term at most -114 dBc/Hz at every point and corner, which is about 28 pA/rtHz of tail current noise at 1 MHz where Kpush is 100 MHz/mA. The allocation is the tail's own thermal noise (a floor that only a lower gm lowers), its own flicker, the mirror behind the filter, the filter resistor and the cascodes. The filter takes the mirror's noise down about 200 times at 1 MHz, and the degeneration divides every gate-borne term by about 2.3, so on the schematic the tail current's noise at 1 MHz is 16.7 to 21.3 pA/rtHz over the five corners (high band, 1.0 V, .noise deck with the tank held at vdd, outside CI), of which the legs' own flicker is 12.4 to 15.7. The legs' own flicker noise then sets the limit: the non-flicker part alone (the legs' thermal noise and the degeneration's) is 12 to 14 pA/rtHz, about -121 dBc/Hz at 100 MHz/mA, so the -120 dBc/Hz goal would need a lower flicker noise of the legs than this gate area gives.

On its own the filter would settle for about 200 us after iref appears (2.5% off at 150 us), which the band search's error budget does not carry, so a transmission gate shorts the filter resistor while en is low. The cascode gates' own filter (1.6 us) then sets the power-up time: with iref stepped on and en rising 10 us later, the tail current 45 to 55 ns after the edge is within 0.1% of its settled value at the five corners (a power-up variant of the bias bench on the schematic core, outside CI). iref must therefore be on with en low for at least 10 us before en rises. If en is high when iref appears, the tail current settles with the filter's 33 us time constant and must be given 250 us (0.3%) before a measuring search. The compensation capacitor's charge tracks the MIM corner rather than the channel charge, so the tail current 45 to 55 ns after the enable edge runs from 1.9% under its settled value (ss_cold at 1.89 V, high band) to 1.7% over it (ff_hot at 1.71 V, low band) over the five corners and the four supply crossings (bias bench variants on the extracted core, outside CI). A band change switches the extra leg and steps vbn by 4 to 6 mV through the filter, so the tail current is up to 1.7% off 50 ns after the change and the frequency up to 3.7 MHz (high band), decaying with the filter's 33 us time constant to about 4% of that after 100 us. The band search's error budget carries it beside the varactor gates' offset (Decision margin).


The model bench (`command` in signoff/devtank.toml) runs the decks through the sign-off's header and netlists, so it reads the extracted core, and then runs the whole VCO in transient at 0.4, 1.0 and 1.6 V in each band with the tune bench's gate correction and measurement (benches/model/transient.sp). It prints amp_error_pct, the largest of the six amplitude differences, pn_1mhz_dbc, the highest estimate over the 26 points, and pn_push_1mhz_dbc, the highest pushing term. One corner takes about 2 to 3 minutes. The model's own Kpush, from its amplitude and capacitance equations, reads about a quarter below the transistors' (64.0 against 85.5 MHz/mA at worst at tt), because it carries only the varactor's large-signal capacitance and overstates the amplitude's slope against the tail current, so the estimate takes the push deck's figure. The table below comes from the last `signoff run signoff/devtank.toml`.

| Corner | Amplitude error, largest (%) | Frequency, model against transistors (%) | Phase noise at 1 MHz, highest (dBc/Hz) | Start-up margin, least | Noise factor, largest |
|---|---|---|---|---|---|
| tt | 10.4 | -1.16 to +0.08 | -116.2 | 3.09 | 8.5 |
| ss_hot | 11.8 | -1.07 to -0.06 | -117.3 | 2.48 | 7.5 |
| ss_cold | 14.1 | -1.62 to -0.33 | -117.3 | 3.19 | 9.1 |
| ff_hot | 7.4 | -0.64 to +0.49 | -115.3 | 3.23 | 8.6 |
| ff_cold | 9.4 | -1.18 to +0.33 | -115.0 | 3.93 | 10.3 |

The model reads the amplitude 5.9 to 14.1% low at 0.4 V and within 7.4% elsewhere (model bench). The quasi-static pair sweep holds the tail current constant through the cycle, while on the transistors the tail node's capacitance carries current at twice the carrier. A 1 pF capacitor added on the tail node raised the transistors' amplitude at 0.4 V by 7% (low band) and 6% (high band) at tt, so that node's dynamics are a term that the model lacks. A version of the model that charges the common source over the cycle fixed the 0.4 V points but read the 1.0 V points 7 to 10% high, so the largest error did not fall and the quasi-static pair stays (see "A charged common source did not lower the model's largest error" in the design notes). With the tail current halved (the planted tail-diode fault) the difference grows to 16%.

The model's Kvco at 10 mV steps runs 3 to 17% above the tune bench's 0.1 V figure, most at the cold corners (564 against 482 MHz/V at ss_cold, 579 against 510 MHz/V at ff_cold), where the model's amplitude is furthest below the transistors' and so smooths the varactor's C-V less. It stays under 600 MHz/V at every corner, and the datasheet gives both figures.

The kit's nfet_01v8 model shows no channel or gate resistance (rgatemod = 0, trnqsmod = 0), so neither the transistors nor the model carry the varactor's channel loss. The sizing estimates it from the triode conductance of the L = 0.5 um table. At 0.4 V it is 9 to 10 kOhm and takes 7% (low band) and 9.5% (high band) off the amplitude at tt. Near 0.8 V, where the channel is barely inverted at the mean gate bias, the small-signal estimate falls to 1.2 to 1.4 kOhm and would take 38 to 47% off the amplitude and raise Kvco to 807 MHz/V. That estimate takes the channel at its mean bias through a swing of more than 1 V, so it probably overstates the loss, but nothing here has checked it. It stays a risk for silicon, and the datasheet states it.

`python -m devtank.model --band 1 --vtune 0.8 --corner ff` runs the decks at one corner (extracted core when `make extract` has run, the C-V table of `make tables`) and prints the four figures of one point, and `make model CORNER=...` prints both bands at 0.1 V steps.

## Crossings

The tune, start-up and bias benches were also run once, outside CI, at four crossings of the specification's ranges on the extracted core as it now stands, with `python -m devtank.sim --bench NAME` and the options in the second column. Every row of the three benches holds at each of them.

| Crossing | Options | Low band bottom (GHz) | High band top (GHz) | Overlap (MHz) | Kvco (MHz/V) | Amplitude, least (V) | Stress (V) | vtune ripple (mV) | t90 (ns) | Tail on (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.89 V, high R and C | --corner ss_cold --vdd 1.89 | 2.066 | 2.701 | 104 | 474 | 1.23 | 1.99 | 5.9 | 6.84 | 0.73 |
| ff, 85 C, 1.71 V, low R and C | --corner ff_hot --vdd 1.71 | 2.217 | 2.849 | 152 | 496 | 1.35 | 1.79 | 8.7 | 6.89 | 1.94 |
| ss, 85 C, 1.71 V, low R and C | --corner ss_hot --passives low | 2.218 | 2.852 | 163 | 498 | 1.37 | 1.82 | 8.7 | 8.43 | 1.83 |
| ff, -40 C, 1.89 V, high R and C | --corner ff_cold --passives high | 2.063 | 2.699 | 96 | 479 | 1.20 | 1.99 | 5.9 | 6.22 | 0.59 |

At the two crossings at 1.89 V with the slow corner or high R and C the band switch's gate to drain reaches 1.99 V, the least stress margin of the design. With the quiet tail, the tune bench at ss_cold and 1.89 V reads 1.995 V, in the high-to-low band change, and 1.981 V at ss_hot and 1.89 V (`python -m devtank.sim --corner ss_cold --vdd 1.89`, outside CI); the high R and C crossings were not rerun. The lowest band margin is the bottom at ss, 85 C, 1.71 V with low R and C (2.218 GHz, 32 MHz inside). On the tune bench's transistor points the band search's threshold (a = 37/128) lies at least 42.4 MHz inside both bands at the crossings (ss_cold at 1.89 V).

The MIM corner, not the transistor corner, sets where the bands lie. At 1.71 V the enable edge takes twice as long to bring up the tail as at the corners, because the pfet mirror has less gate drive, and it still stays within 3 ns.

## Layout

The core is drawn by layout/vco_core.py with gdstk as one flat cell of about 229 x 235 um (`make layout`), from three pieces that share one set of device drawings (layout/devices.py). The tank's axis of symmetry is x = 0, with tp on the left and tn on the right, and two met4 rails carry tp and tn up the middle of the core.

![vco_core layout](layout.png)

| Piece | Where | Matching and wiring |
|---|---|---|
| Pair and tail (layout/pair_tail.py) | bottom centre | The pair is one row of 30 fingers with tail on the odd and the two end columns and drains tp, tn, tp and so on between them (seven columns each), so the two devices are interleaved, the row is point-symmetric and their centroids lie one drain pitch apart. The dummy at each end sits wholly on tail, so no dummy spans a tank node. Each device's gate bar lies under its own drain strap, so the cross-coupling is local and point-symmetric. The tail's 1.5 um current fingers lie in three rows of 13: main 6, low band 2, main 5, then low band 1, main 11, low band 1, then the first row mirrored, so the 33 and 6 fingers share the array's centre, with a shorted dummy at each row end and the cascodes above. Each leg's fingers form islands of their own, because each leg has its own source net. The thirteen degeneration resistors lie in one symmetric row under the array, the low-band units on either side of a main unit at the centre. The low-band switch sits left of the cascodes, its pfet in an n-well tied to vbc, and gsw comes down from the band switch between the rails. |
| Varactors, coupling plates, feeds and bypass (layout/varactor.py) | the two side columns and a band across the centre | The right half is drawn once and mirrored. Each varactor is two rows of 19 fingers that share their middle gate bar, so each finger is fed from both ends, in a substrate ring. Each side stacks its five coupling plates in a column whose met4 is the tank strip, its twelve feed segments in a ring of their own at the outer edge, and five bypass plates. |
| Band switch and fixed capacitance (layout/band_switch.py) | top centre | The switch's 50 fingers run along the axis in two mirrored halves, each switched plate under its own rail, and the fixed plates under the rails in opposite orientation. The three gsw decoupling plates stand between the rails above the switch, with their top plates on vss so that the rails couple to vss rather than to gsw. |

Every port is labelled on metal in the cell (tp and tn on the rails at the top, the rest on their pads), and gp and gn carry text labels for the benches' probes. `signoff run signoff/vco_core.toml` checks DRC in Magic and KLayout, LVS in netgen, extracts the capacitance and holds the top of the high band of the extracted core (core bench) at the five corners. The sign-off's KLayout deck is the kit's sky130A_mr.drc, which codes npc's 0.1 um enclosure of a poly contact (licon.15 of the kit's periphery rules) nowhere outside the core area marker, and Magic's full rules do not flag it either. `make kit-drc` (layout/kit_drc.py, part of `make check`) therefore runs the kit's other deck, sky130A.lydrc, with its front-end rules on, on the drawn core. It fails on any marker but those of three kinds that the deck draws where the rule holds, and tests each of those: touching edges where a metal over 3 um wide joins a narrower one (m2.3ab, m3.3ab, m4.5ab), the 0.19 by 2.0 um licon slots of the poly resistors' heads, which lie on no tap (licon.7), and diffusions over 5.7 um across whose every source and drain piece holds a licon (licon.12). npc stands 0.02 um past the sides of every contacted poly bar and pad and 0.01 um past its long edges, so it encloses each poly licon by 0.1 um. The planted fault tests/faults/npc_short_of_poly_licon.patch draws npc 0.01 um past the sides, and the check marks the four licons of the pair's dummy gate pads under licon.15.

Magic writes each gate stripe as a device of its own, 234 in the core, which makes a tank run about six times slower in ngspice. `make extract` therefore writes Magic's extraction again with each set of parallel fingers merged into one device with nf (layout/fingers.py), and then takes each MIM's own plate overlap, which Magic counts beside the device, off the wiring capacitor between its two nets (layout/mim_plates.py, see the design notes). signoff/devtank.toml names that netlist as the core's extraction. The sign-off checks it against the schematic. On the core bench at ss_hot the merged netlist reads the top of the high band 3.9 MHz (0.15%) higher and its peak amplitude 2.6% lower than Magic's own, and the low band at 0.4 V 0.4 MHz lower (2.7060 against 2.7020 GHz, and 2.0857 against 2.0861 GHz). The core's own configuration simulates Magic's netlist unmerged and uncorrected, whose core bench reads the top of the high band 27.3 MHz lower than the same bench on the corrected, merged netlist at ss_hot (2.6707 against 2.6980 GHz), so its row is conservative.

## Testbenches

| Bench | Run | Figures |
|---|---|---|
| tune | 26 tuning points (0.4 to 1.6 V in 0.1 V steps, each band), each a transient of its own from the operating point with a 400 uA, 200 ps differential kick, written from 13 to 25 ns at a 1.25 ps step; the enable edge in the high band at 0.4 V (40 ns); a band change each way at 1.0 V, low to high and high to low (72 ns each). Each tuning point runs twice: the first pass (5 ps step) measures how far the floating varactor gates' mean has moved from vvar by rectification, and the second injects the opposite charge at the start, so that the gates' mean sits within a few mV of vvar as in steady state. | band edges, overlap, Kvco, amplitudes, stress of every core transistor (gate-source, gate-drain and drain-source, the transistors read from the core's schematic) with each group's largest, output amplitude, supply current, band-change error each way (the worse is the row's) and the least tank amplitude through each change, gate offset, vtune ripple |
| startup | Low band, 0.4 V, enable edge with the 1 uA, 100 ps kick, 100 ns; 10 fixed-seed mismatch samples at typical | t90 |
| spectrum | tt, both bands at 1.0 V, 1 ps steps | third harmonic of the tank |
| bias | Core, bias and buffer with the tank held at vdd (the inductor's centre tap) through ammeters; en rises at 5 ns, band rises at 60 ns, en falls at 120 ns, 2 us | tail current in each band, enable edge to 90% of the tail current, tail, buffer and whole supply current 1.8 us after en falls, and the whole supply current with en high and iref open |
| model | Block decks, the tail noise and Kpush decks, the model, and the whole VCO in transient at 0.4, 1.0 and 1.6 V in each band (see Model) | model against transistor amplitude, phase-noise estimate and its three terms, Kpush, the tail current's noise, start-up margin, output amplitude and common mode at the six points |
| search | The model at the five corners on the extracted core, each band's curve at 10 mV steps, and band_search in Icarus around them (see Band search), once for all corners | failures and checks of the testbench, unknown output bits in reset, decision margin and centred weight at each corner |
| cosim | The whole VCO as in the tune bench at 1.0 V, with band_search (W = 64, SETTLE = 4) compiled by Icarus and run inside ngspice through d_cosim, a divide-by-32 of outp - outn on the bench side as fdiv and a 32 MHz clk. A measuring search with a 2.26 GHz target, then a selection with a 2.64 GHz target, 4.53 us at a 5 ps step | band, error and done after each search, both counts against the run's own count over each window, the search time in clk cycles |
| flow | band_search through the kit's stock OpenROAD flow (sky130hd) with its slow and fast Liberty corners, then each corner alone on the routed design with its parasitics, and the logic bench's reset test in Icarus on the final netlist with the kit's cell models, once for all corners | routing and antenna violations, setup and hold slack at each Liberty corner, the Gray bus's slack, area, cells, unknown output bits in reset |
| core (vco_core configuration) | Extracted core with the inductor, bias and buffer, high band at 1.6 V, one tuning point as in the tune bench | top of the high band |

Each bench runs all its points in one ngspice session, with alter and a loop, so the kit's models load once a corner. On 8 cores the tune bench takes about 4.5 minutes a corner on the merged extraction and the model bench 2 to 3 minutes, the five corners run side by side, and `bash .ci/run` in a clean clone with an empty HOME (tables, tests, the kit's full KLayout deck on the core, both sign-off configurations with their four and two planted faults, the logic bench, the whole-circuit run with the band search at five corners, the flow and the model's Kpush runs included, then the sizing) took 22 min 20 s at commit 30e260a. Its figures in values.csv are the ones that the README and the datasheet give.

## Changes from the first plan

- A fixed differential MIM (tank_cap) completes the tank, instead of an inductor that follows an unpadded fixed part.
- The coupling capacitor is ten times the varactor's largest capacitance, not five, and the split-varactor lever is dropped, because a split moves half the varactor's range to lower tuning voltages and raises the peak Kvco.
- The tail carries 2.2 mA and 2.6 mA, not 2.5 and 2.9 mA, because the inductor model's parallel loss is higher than the plan's figures and 2.5 mA put the amplitude past 2.0 V at the fast corners.
- The bias block has a kick capacitor on vbn, because the 200 uA branch alone needs 4.3 ns to bring up the tail.
- vbn is filtered and no longer switched, en switches the tail at its cascode gates, and the tail's current devices are longer and degenerated, because the mirror's flicker noise reached the tail current and, through the frequency pushing, put the phase noise near -88 dBc/Hz at 1 MHz. The kick capacitor went with the switched vbn.
- The tune bench corrects the varactor gates' charge per tuning point.
- The varactor feeds are twelve segments each.
- The core is drawn, and vtune has an 18 pF bypass inside the core. The fixed plates were first cut to re-centre the bands on the extraction, and their present size is in the entry on the plate overlap below.
- The model takes the tank's loss from an .ac run of the whole VCO rather than from the sizing's loss equations, so it carries the losses that the transistors carry.
- The pair's end dummies sit wholly on tail, and the stress figure covers every terminal pair of every core transistor, read from the core's schematic.
- The band switch's gate has a 0.89 pF MIM decoupling to vss, because the switch's own gate capacitance carried its ends' common-mode swing onto gsw and put 2.01 V across the band inverter.
- The simulated extraction drops each MIM's own plate overlap, which Magic counts beside the device, except on the vtune bypass, and the fixed and switched plates are 7.6 and 13.8 um to re-centre the bands on it.
- `make sim` simulates the extracted core, spread over parallel workers, and the schematic takes an explicit choice.
- The band search is built (next section). Its threshold weight is 37/128, derived from the model's curves on the re-centred extraction, where the plan had 35/128.

## Band search

band_search (logic/band_search/, synthesizable SystemVerilog for sky130_fd_sc_hd) picks the band for the synthesizer. A measuring search counts the divided VCO clock over a window of W reference cycles in the low band and then in the high band, with vtune held at 1.0 V, keeps both counts, and selects the low band when target <= fL + a (fH - fL), with a = 37/128. A selection decides from the held counts within a few cycles, so a relock never waits for a count. The synthesizer runs one measuring search after power-up and a selection for each channel.

| Port | Direction | Width | Behaviour |
|---|---|---|---|
| clk | input | 1 | Reference clock, 32 MHz. Every output is registered on it. |
| rst_n | input | 1 | Asynchronous reset, active low, released synchronously. Every output resets to 0. |
| fdiv | input | 1 | The VCO divided by 32 by the synthesizer's prescaler (64 to 90 MHz), asynchronous to clk. It may stop at any time. |
| start | input | 1 | One-cycle pulse that starts a search. A pulse while busy is ignored. |
| measure | input | 1 | Sampled with start. High measures both bands and selects, low selects from the held counts. |
| target | input | 12 | Wanted count over the window, f x W / (32 x 32 MHz): 1125 to 1325 for 2.25 to 2.65 GHz at W = 512. Sampled with start. |
| band | output | 1 | Drives the band pin. It holds its value outside a search. |
| busy | output | 1 | High from the cycle after start until done. |
| done | output | 1 | One-cycle pulse at the end of a search. |
| error | output | 1 | Set with done, and held until the next start, when the target is outside 1125 to 1325, a count is outside 1000 to 1500 (2.0 to 3.0 GHz), the high count minus the low count is outside 105 to 150, fdiv paused for two clk cycles (62.5 ns) or more during a window, or a selection finds no valid held counts. band then returns to its value from before the search. |
| count_low, count_high | output | 12 | The counts of the last measuring search, held until the next one. |

W (512) and the settle time SETTLE (64 cycles) are parameters, and every count limit scales with W (141 to 165 for the target at W = 64). The decision's error budget below holds for W of 256 or more. W = 64 (16 MHz a count) serves only the whole-circuit run, whose two targets (2.26 and 2.64 GHz) lie at least 68 MHz from the threshold on the tune bench's points (ss_hot and ss_cold). Held counts are valid only after a measuring search whose counts passed every check.

**Conditions.** From at least 100 us before a measuring start until done, the synthesizer must hold en high, iref on, the prescaler at exactly 32 with its modulator stopped (busy can freeze it), and vtune at 1.0 V with the loop open. The logic cannot tell a ratio of 31 or 33 from a corner shift, because the counts at 1.0 V spread by 3.4% over the corners. The 100 us let the varactor gates settle after a step of vtune, which reaches them through the varactor capacitance and relaxes with the gate feeds' 20 us time constant.

**Timing.** At W = 512 a window is 16 us and one count is 2 MHz. After each band change the search waits SETTLE cycles (2 us), which covers the band's 50 ns settling, before it opens the window, so a measuring search takes 2 x (2 + 16) us, about 36 us. A selection raises done on the second clk edge after start.

**Decision margin.** On the model's curves of the re-centred extraction the middle of the bands' overlap, [fH(0.4 V), fL(1.6 V)], lies at a = 0.255 (ff_hot) to 0.311 (ss_cold). With a = 37/128 the threshold lies at least 47.8 MHz inside both bands (ss_hot), against an error budget of about 28 MHz:

| Error at the threshold | MHz |
|---|---|
| One to two counts of resolution and synchronizer slip | 6 |
| The varactor gates' offset after a band change, which the search does not wait out | 6.6 |
| The step of the filtered vbn after a band change, which the search does not wait out | 3.7 |
| The drift of a band edge over the temperature range after the measurement | 11 |
| Sum | 27.3 |

The band step at 1.0 V measures 123 to 134 counts (search bench), inside the 105 to 150 check.

**Clock domains.** A free-running 12-bit Gray counter (gray_counter) counts fdiv in its own domain, with an asynchronous reset whose release is synchronized to fdiv (reset_sync), so the counter stays still while fdiv is absent. Two flip-flops bring the Gray value into clk every cycle (gray_sync), where it is converted to binary. Each count is the difference of the samples at the window's opening and closing, so a stopped or missing fdiv reads 0 and raises error, and nothing has to be cleared across the domains. A stall watch compares consecutive samples during each window: fdiv gives at least two edges a clk cycle, so two equal samples mean a gap, and the search ends in error. A gap of two clk cycles (62.5 ns) or more is therefore always caught. Each count is the closing sample minus the opening sample, and the watch compares consecutive samples over exactly the counted span. fdiv gives at most three edges a clk cycle at 90 MHz, and each watched cycle must keep one, so a shorter gap across two watched cycles takes at most 4 counts, and a stop for good in the last watched cycle of the high window, or a gap reaching into the first, at most 2. A stop after the closing sample changes nothing. Such a search ends with a normal choice. The threshold (1 - a) fL + a fH then falls by at most 4 x 2 MHz x (1 - a) = 5.7 MHz for counts lost from the low window, 2.3 MHz from the high window, and 1.2 MHz for a stop at the high window's end, outside the error budget of the decision margin above but well inside the 47.8 MHz margin less that budget. The Gray bits must reach the first synchronizer stage within one fdiv period of each other. A clock-group or false-path constraint would remove those paths from timing, so the SDC must bound them with set_max_delay instead and declare only the other paths between the clocks asynchronous, with clk at 31.25 ns and fdiv at 11 ns (the VCO at 2.9 GHz).

**Verification.** The search bench (`make search`, and a command bench with no corners in signoff/devtank.toml) runs the model at all five corners through the sign-off's netlists, writes each band's tuning curve at 10 mV steps into its run folder, and runs a self-checking testbench (benches/search/) in Icarus. A VCO stand-in drives fdiv at the curve's frequency at 1.0 V for the band that the logic drives, with a seeded random start phase and the varactor gate offset after each band change (6.6 MHz decaying with 20 us, run once with each sign). The testbench first checks its stand-in (the counts must be within one count of f W / 1024), then sweeps the target from 2.25 to 2.65 GHz in 2 MHz steps at each corner, in measuring searches and in selections from held counts. A choice fails when the target lies within 20 MHz of the chosen band's edge at 0.4 or 1.6 V while the other band holds it with more margin. It also runs a start while busy, a reset during a search, targets out of range on both sides, fdiv missing from reset, fdiv stopped after a good search, fdiv stopping in the last 2 us of each window and a selection before any measurement, each with its expected outputs. The reset test holds reset with fdiv stopped and with fdiv running, from time zero with every flip-flop unknown, and counts the output bits that are x or z during reset and for 24 cycles after it. The bench prints failures, checks, reset_unknown, the margin and the centred weight at each corner. The planted logic fault (tests/faults/target_bottom_refused.patch) compares the lower target limit with > instead of >=, so a 2.25 GHz target is refused, and search_failures catches it.

The design's own row search_margin holds the bench's least margin over the five corners' curves at 28 MHz or more, so a weight that leaves less than the error budget inside a band fails even where no choice of the sweep goes wrong.

**Whole circuit.** The cosim bench runs band_search on the transistors at every corner. The logic is the RTL itself, compiled by Icarus with W = 64 and SETTLE = 4 through a wrapper with one input and one output vector (logic/cosim/), and d_cosim (simulation="ivlng") runs it inside the ngspice run of the whole VCO. fdiv comes from a divide-by-32 of the difference of outp and outn, because the buffered common mode moves from 0.78 to 1.29 V over the corners, and band reaches its pin through a dac_bridge with a 100 ps edge and the 1 kOhm source. Every bridge has its delay and edge set, because XSPICE's default is 1 ns. The bench fails a wrong band after either search, an error, a missing done, or a count more than one away from the run's own count over the same window, which comes from the edges of outp - outn between the clk edges that open and close it, so that the time step's bias cancels. The measuring search takes 137 cycles at W = 64 and the run 4.53 us, about 6 minutes a corner on one thread.

**Flow.** logic/flow/ holds the flow's configuration, its SDC and the script that drives the stock flow (flow.py). The flow repairs timing at the slow and fast Liberty corners, which the kit's sky130hd platform does not define, so the configuration names the kit's ss_100C_1v60 and ff_n40C_1v95 libraries. The SDC bounds the Gray bus to the first synchronizer stage with set_max_delay of 11 ns without clock latency and declares every other path between the clocks false, with a derate of 0.95 on early and 1.05 on late paths. The flow's own repair after the clock tree is replaced by one that reads the SDC again with propagated clocks, and tie cells are placed with a site of padding on each side, because conb_1 breaks the kit's npc.2 rule beside some neighbours. After the flow the script times the routed design at each Liberty corner alone and runs the reset test on the final netlist. The flow's own LVS step is not used, because it fails as installed. The flow takes about 2.5 minutes on 2 cores.

## Notes for the band search

The varactor gates settle with 2.4 MOhm and about 8.6 pF, a time constant near 20 us. After the enable edge or a band change the rectified gate offset (up to 14 mV) decays over about 100 us, and until then the frequency can differ from its settled value by up to 6.6 MHz (ff_cold, high band, 0.9 V). The band search's conditions hold vtune for 100 us before a measuring start, and its error budget carries the 6.6 MHz after each of its own band changes.
