# Design notes

Each note gives a failure met while the design was brought up, its cause and its fix. Figures name the run that made them.

## The plan's fixed capacitance did not exist

The plan put the tank's fixed part at 0.567 pF differential, enough for a 6.0 nH inductor with no added capacitance. The ledger of `make size` (tables of nfet_01v8 at tt) gives about 0.2 pF for the pair, buffer, varactor minimum, switch off-state, inductor and wiring together. With no padding the inductor that follows is 31.9 nH, and the 2.5 mA tail then drives the tank past 3 V. No spiral of Q = 10 reaches 32 nH at 2.8 GHz, so a fixed differential MIM (tank_cap, 0.30 pF) completes the tank and the inductor stays at 6.0 nH. A MIM has no gate and is linear, so the swing neither stresses nor tunes it.

## The MIM corner spread exceeded the band margin

The first transistor-level corner runs (tune bench, varactor 165 um, padding 0.35 pF) placed the top of the high band at 2.610 GHz at ss_hot, under the 2.65 GHz row. Every MIM in the tank moves by about 11.5% at the cap corners, and the MIM share of the tank is about two thirds, so the whole tuning range moves by about 4.5% at the slow and fast corners rather than the 3% the plan allowed. The varactor was widened to 190 um with a 7.8 pF coupling capacitor, and the padding was reduced to 0.30 pF. The tune runs then give 2.702 GHz at ss_hot and 2.239 GHz at ff_hot for the two band edges.

## Device stress passed 2.0 V at the fast corners

With 2.5 mA in the high band and 2.9 mA in the low band, the tune bench gave a largest core terminal voltage of 2.13 V at ff_hot and 2.06 V at ff_cold, and tank amplitudes up to 2.06 V. The inductor model's parallel loss (772 Ohm at 2.15 GHz to 1.2 kOhm at 2.75 GHz) is higher than the plan's 550 to 890 Ohm, so the same current gives more swing. The tail was cut to 2.2 mA and 2.6 mA, which gives 1.92 V at ff_hot.

## The bias alone was too slow for the start-up budget

The 200 uA intermediate branch needs about 4.3 ns to charge the 1.2 pF of tail and diode gates, against the 3 ns that the start-up budget gives the bias. A 0.51 pF capacitor, driven from the enable inverter, lifts vbn at the enable edge, and the branch settles the rest. The block bench (benches/blocks/blocks.py) gives 0.8 to 0.9 ns from the edge to 90% of the tail current.

## The varactor gates carried an offset during each tuning point

The gates float on 7.8 pF behind 2.4 MOhm, which settles in microseconds, while a tuning point lasts 25 ns. The varactor's nonlinear charge shifts the gates' mean away from vvar while the oscillation builds, by up to 12 mV at mid-tuning (tune bench at tt). The measurement first averaged over a window that was not a whole number of cycles, which added up to 10 mV of noise of its own. The gate mean is now averaged over whole tank cycles, and each tuning point runs twice: the first pass measures the offset and the second injects the opposite charge at the start. The remaining offset is under 1.3 mV at every corner, and the row gate_settling holds it under 3 mV.

## A sourced probe file replaced the circuit

The first tune deck kept its probes in a separate file read with ngspice's `source` command. `source` loads a file as a new circuit, so every later run simulated nothing. The probes are now inline in one loop over the 28 runs.

## A dead oscillator does not catch a planted fault

A planted pair fault that stopped the oscillator (gate on its own drain, or the pair at the mirror's 1 um length) left t90 unprinted, as the start-up rule requires, and the sign-off treats a missing figure as an error rather than a caught fault. The planted fault is now a slip that slows the start-up at every corner without stopping it: a vmid decoupling capacitor wired to vbuf.

## A floating node turned the operating point into a transient one

When the estimated bottom-plate loads were added, the fixed capacitor's block referred to vss without having it as a port, so its vss was a floating node of its own. The operating point then failed (singular matrix), ngspice fell back to a transient operating point, and the varactor gates, which settle in microseconds, started up to 175 mV away from vvar. The row gate_settling failed at four corners (84 mV at tt), which is how the fault showed. tank_cap now has a vss port.

## The lumped feed resistor loaded the varactor gates

The kit's res_high_po model puts half of the body's poly capacitance at each terminal, so one 2.4 MOhm body put 41.5 fF directly on each varactor gate, which the distributed line on silicon does not. Each feed is now twelve segments of 200 um.

## The tuning pin rippled by tens of millivolts

The two varactor channels sit on vtune, and their charge moves at twice the tank frequency, in phase with each other. With only 20 fF of wire behind the bench's 1 kOhm source, vtune swung by up to 0.26 V peak to peak (schematic tune bench, ff_cold, high band, 1.2 V). A first bypass of 3.6 pF inside the core still left 21 to 36 mV on the extracted core (tune bench, 1.25 ps step, `python -m devtank.sim --extracted` at the five corners), because the pumped current is about 8 mA peak. The bypass is now ten 30 um MIM plates (18 pF), five on each side of the core, and the tune bench prints the ripple as vtune_ripple_mv.

## A 5 ps and a 2.5 ps step read the frequency low

Gear integration loses phase at every step, so the tank reads slow by an amount that falls with the square of the step. On the schematic (`python -m devtank.sim --corner ff_hot --step N`, and the same at ss_hot), halving the step from 5 to 2.5 ps raised the top of the high band by 5.9 MHz, and from 2.5 to 1.25 ps by a further 1.6 MHz. From 1.25 to 0.625 ps no band figure moved by more than 0.40 MHz, so the tune bench and the core bench measure at 1.25 ps. The first pass of each tuning point, which measures only the gates' mean, stays at 5 ps.

## Probes two levels down were lost on the extracted core

The tune bench probed the varactor gates and the switch and tail nodes as xdut.xcore.xvar.gp and so on. The sign-off renames a probe into an extracted cell only where the deck instantiates that cell itself, and the deck reaches vco_core through devtank_vco, so the probes would have named nets that no longer exist. The probed nets (gp, gn, sp, sn, gsw, tail, main, extra) are now nets of vco_core itself, passed to its blocks as ports, and they keep their names in the extraction.

## The off current was read while the tail node was still charging

The first bias deck measured the tail current 70 ns after en fell and read -1.36 uA at ss_hot. That current is the tail node charging up through the off pair, which takes several hundred nanoseconds at -40 C (1.05 uA at ss, -40 C, 1.89 V, 270 ns after the edge). The deck now reads the tail and buffer currents 1.8 us after en falls, where they are 7 and 5 nA (tt).

## The pair's end dummies had to be in the schematic

The LVS drops a dummy only when its drain, gate and source are all one net. The pair's first end dummies shared their inner diffusion with a tp drain column, so they remained devices with a drain on tp, and the schematic carried them as xdummy (gate, source and body on vss). Both end dummies now sit wholly on tail (next note), so the LVS drops them, and the schematic keeps xdummy on tail for the capacitance that they add there. The tail's current-row dummies have every terminal on vss and are dropped too.

## The pair's end dummies spanned the tank

The first pair row ended in a dummy finger between a vss column and an edge tp drain, with its gate on vss. Each dummy then carried v(tp) from gate to drain and across its channel, 2.79 V at ff_hot and 2.65 V at tt (tune bench, clean-clone CI run of the first drawn core), while the tune bench took the pair's stress from tp, tn and tail alone and printed 1.92 V. It also gave tp one more drain column than tn. The row now runs tail on the odd and the two end columns, tp on columns 2, 6 to 26 and tn on 4, 8 to 28, so each drain net has seven columns and the row is point-symmetric. The end dummies sit wholly on tail. The pair's largest terminal voltage is now 1.86 V (ff_hot), counted by the stress figure of the next note.

## The stress figure covered named nets only

The tune bench computed the stress in its control block from hand-picked node pairs of four device groups, so the dummies above, the band inverter, the feed driver and the tail's current sources were never counted. The bench now writes every vco_core net that a core transistor's drain, gate or source sits on, and the post reads the list of transistors from the core's schematic and takes the gate-source, gate-drain and drain-source voltage of each one. A transistor added later is therefore counted, or the post fails because its nets are not written. The switch's feed line and the low-band cascode's gate came up from their blocks to vco_core for this, because the sign-off renames probes only one level down. The post prints the figure of each group and names the device and terminal pair of the largest.

## The band inverter saw 2.01 V

With every transistor counted, the band inverter's pfet read 2.01 V from gate to drain at ff_cold and 2.00 V at ff_hot (`python -m devtank.sim` at both, corrected extraction). In the low band gsw sits at vdd, and the switch's ends swing by about 0.12 V at twice the carrier with the tank's common mode. The 100 um switch's gate capacitance carried that onto gsw, which the 2 um inverter holds only through a few kOhm, so gsw rose 0.1 V past vdd and the band pin moved by 40 mV behind its 1 kOhm source. Three 12 um MIM plates (0.89 pF at tt) from gsw to vss, drawn between the tank rails above the switch row, hold gsw within about 30 mV of its rail. The largest core stress is now the switch's own gate to drain, 1.97 V at ff_cold and 1.99 V at the ss_cold crossing at 1.89 V. The margin is small, and the switch's ends' common-mode swing is the part that a later change could reduce.

## Magic counted each MIM's plate overlap twice

The kit's Magic deck orders the MIM plane above metal5, so the top plate of a cap_mim_m3_1 does not shield metal4 from metal3. Magic therefore extracts the overlap of the met4 plate over the met3 plate (84.03 aF/um2) and the fringe of its edges as wiring between the two plate nets, beside the device whose model already holds that capacitance. This adds 5.28 fF to a 7.6 um plate, 16.8 fF to a 13.8 um plate, 67.1 fF to a 27.9 um plate and 77.4 fF to a 30 um plate (one-plate extractions in tests/test_mim_plates.py), 10.6 fF directly across the tank and 335 fF across each coupling column. `make extract` therefore computes each plate's term from the shape that layout/devices.py draws and the nominal coefficients of the kit's tech file, and takes it off the wiring capacitor between the two nets (layout/mim_plates.py), so the other wiring on those nets stays. A term larger than the capacitance present stops the build, and the test extracts one plate of each size that the core uses to show that nothing but the device remains between its plates.

The vtune bypass keeps its double count. The sign-off refuses a netlist of the project's own that holds under half of Magic's capacitance, and with the bypass corrected too the core's netlist holds 847 fF of Magic's 2380 fF, because the ten 30 um bypass plates alone carry 774 fF. The simulated bypass is then 0.77 pF (about 4%) larger than in silicon, which lowers only the vtune ripple. The same tune runs with every MIM corrected (`python -m devtank.sim` with the fully corrected netlist swapped in, outside CI) give 9.95 mV at ff_cold and 9.50 mV at ff_hot, against 9.51 and 9.07 mV with the bypass kept, so the ripple row also holds for the silicon's bypass, by 0.05 mV. The item stays on the pending list with a reason that starts with 'tool:'. In the coupling columns the met4 and met3 run on between the five plates, so Magic finds no fringe at their inner edges, and the lone-plate term takes about 4.3 fF of real gap overlap off each column as well (0.06% of the column).

## The bands moved up on the corrected extraction

With the plate overlap removed, the ff_hot bottom of the low band rose from 2.220 to 2.247 GHz, 2.7 MHz inside its limit, and the ss_hot top of the high band from 2.695 to 2.719 GHz (`python -m devtank.sim` at the five corners, 6 workers). The fixed plates grew from 7.4 to 7.6 um, which moves the top about 1.5 times as far as the bottom, and the switched plates from 13.3 to 13.8 um, which moves the low band alone at the cost of overlap. The same runs then give 2.2171 GHz at the bottom (ff_hot, 32.9 MHz inside), 2.6873 GHz at the top (ss_hot, 37.3 MHz inside) and 87.1 MHz of overlap (ss_hot). The core's own configuration still simulates Magic's netlist, unmerged and uncorrected. Its core bench reads the top of the high band 27.3 MHz lower than the same bench on the corrected, merged netlist (2.6707 against 2.6980 GHz at ss_hot, `signoff sim` of each, the second from a scratch configuration outside the repository), so its row core_band_top is conservative. The core bench has no top-cell wire loads, so it reads 10.7 MHz above the tune bench's 2.6873 GHz on the same netlist.

## The drawn core ran 9% slower than its schematic

The first extraction of the drawn core put the top of the high band at 2.523 GHz at ss_hot against 2.762 GHz for the schematic (core bench, `signoff sim signoff/vco_core.toml core --corner ss_hot`, with and without `--schematic`). With every wiring capacitor taken out of the extracted netlist the same run gives 2.780 GHz, so the devices themselves are not the cause. Each varactor gate carries 88 fF to vss (mostly the coupling plates' met3 bottom plate over the substrate) and 27 fF to vtune, and each tank line carries 46 fF to vss and 18 fF to the other. Near 1.6 V tuning the varactor sits at its smallest capacitance, so a gate load is seen almost whole at the tank. The tune bench on the extraction gave 1.985 to 2.516 GHz at ss_hot and 2.129 to 2.682 GHz at ff_hot. Because the wiring does not move with the cap corner, replacing fixed MIM with it narrows the spread, and the fixed plates were cut from 8.6 to 7.4 um (0.31 to 0.23 pF). The extracted tune runs then give 2.080 to 2.696 GHz at ss_hot and 2.219 to 2.849 GHz at ff_hot.

Magic also counts the met4 that covers each MIM as met4-to-met3 capacitance on top of the MIM model, 357 fF across each coupling column and about 6 fF across each fixed plate. Across the coupling plates it is in parallel with 7.8 pF and moves the top of the band by 1.7 MHz (the same core run with only those capacitors taken out).

## Per-finger devices made the extracted core six times slower

Magic writes every gate stripe as a device of its own, 215 in the core, and ngspice evaluates each one. One core bench run took 45 s on the extraction against 7.5 s with each set of parallel fingers merged into one device with nf, and the two gave 2.5244 and 2.5237 GHz at ss_hot with the 8.6 um fixed plates. With the 7.4 um plates the same comparison gives 2.7020 GHz per finger against 2.7060 GHz merged, with 2.6% less peak amplitude merged, and 2.0861 against 2.0857 GHz in the low band at 0.4 V (core deck at ss_hot, band and tuning changed by hand, outside CI). The whole tune bench would have taken more than 20 minutes a corner. `make extract` therefore writes Magic's netlist with the fingers merged (layout/fingers.py, which keeps every wiring capacitor), and signoff/devtank.toml names it as the extraction that the sign-off checks against the schematic and simulates. The core's own configuration simulates Magic's netlist unmerged.

## DRC and LVS failures met while drawing

Each piece of the core was checked alone with `signoff run --only drc,lvs` before the pieces were joined, and these failures were met on the way.
- A one-finger device's gate bar was only as wide as its 0.15 um gate, which broke the minimum width of npc (0.27 um) and the minimum areas of li and met1 in both DRC decks. The bar of a device is now at least 0.6 um long.
- The bottom plate of a MIM must keep 1.2 um of met3 from any other met3 (capm.2b_a), so the tail's gate capacitor is reached by a met4 tab to a via outside that margin, and the bypass column starts above the vvar track.
- met3 wider than 3 um needs 0.4 um to its neighbours (m3.3cd), which set the spacing of the tail's straps.
- Tap rings of different lengths that overlapped put licons and mcons of the two rings too close, so stacked rings share one side instead.
- The switch's two halves left 0.35 um between their nsdm shapes against 0.38 um, and one nsdm rectangle now covers the gap.
- npc must enclose a poly contact by 0.1 um (licon.15). The kit's sky130A_mr.drc codes that enclosure only inside the core area marker, and it and Magic's full rules both pass a core whose npc stands 0.01 um past the poly's sides, which leaves 0.09 um around the centred licon of each of the pair's 0.33 um dummy gate pads. npc now stands 0.02 um past the sides of every contacted poly bar and pad, and `make kit-drc` runs the kit's sky130A.lydrc with its front-end rules on to hold the rule.
- Dummy fingers on diffusion are kept by LVS as devices unless every terminal is one net, so the varactors and the switch have poly stripes beside their rows instead, and the pair's end dummies are in its schematic.

The joined core passed the sign-off's DRC (Magic's full rules and sky130A_mr.drc) and netgen's LVS on its first run.

## The schematic alone no longer places the bands

Since the fixed plates were cut for the drawn core's wiring, the committed design without that wiring sits high. The sizing therefore states the extraction's loads (35 fF across the tank, 118 fF on each varactor gate, 22 fF across each coupling column, 62 fF on each switch end, 1 fF across each band-switch MIM, with each MIM's own plate overlap removed) as inputs, and every row is judged on the extracted core. `make sim` simulates the extraction and builds it first when needed, because the README's main command once showed a fresh clone the schematic, which gave 2.277 GHz at the band bottom and 619 MHz/V at tt. The schematic now takes `make sim SCHEMATIC=1`, and the command says which netlist ran and that the schematic carries no wiring. The first version of the target named the extraction as a prerequisite before the Makefile defined its path, so in a fresh clone make sim asked for make extract; the paths now come first.

## Circuit slips that the model row does not see

The second planted fault had to move a figure of the model, and the first three slips tried at tt on the model bench were not caught by the model row, because the model and the transistors moved together:
- the vmid divider's top resistor returned to vss, so the band switch's ends sit at 0 V when it is open (amplitude error 7.6%, against 7.6% without the slip);
- one buffer follower's gate and drain swapped, so its drain sits on tp (6.7%), where the output amplitude falls to 0.37 to 0.44 V and the output rows would catch it;
- the vbc decoupling capacitor drawn at 2.2 um instead of 22 um (8.3%).

The model's small-signal loss comes from the whole VCO's .ac run, so any slip that changes a loss or a capacitance at the operating point reaches it too. The slip kept as the fault, the tail mirror's diode drawn with four fingers instead of two, halves the tail current. The bias rows catch it at every corner, and the model row catches it at tt (16.3%), because at half the current the model's quasi-static tail reads the amplitude further low.

## Bench lines that ngspice refused

Three lines of the new decks failed on their first run. ngspice does not evaluate braces in .control, so the pair deck's sweep limits are written as an offset source about a fixed common mode. A B source gives no branch current, so the current into tn is read through a zero-volt source in series. In the bias deck, a second tran made the first run's vectors unreachable, so its figures are echoed before the second run starts.

## A charged common source did not lower the model's largest error

The model reads the amplitude 4 to 10% low at 0.4 V tuning, and a 1 pF capacitor added on the tail node raised the transistors' amplitude there by 7% (low band) and 6% (high band) at tt (model bench's transient deck with the capacitor added, outside CI). A version of the model with that term was built and run at three corners: a second pair deck held the common source as well and swept it (0.2 to 1.4 V), an .ac run gave the tail node's capacitance (0.26 pF at twice the carrier), and the averaging integrated the common source's charge over the cycle. It brought the 0.4 and 1.6 V points to within 3.7% (tt: -0.1% and +0.3% at 0.4 V) but put the 1.0 V points 7 to 10% high, where the quasi-static model is within 6%, so the largest error rose at tt (9.0% against 7.6%) and ff_hot (9.7% against 6.1%) and fell only at ss_cold (7.9% against 10.3%). The remaining error at 1.0 V, where the varactor's C-V is steepest, points at a varactor term that first-order averaging takes only through the effective capacitance. With the planted tail-diode fault the held-source sweep also needed gmin stepping at every point and did not finish within five minutes. The model therefore keeps the quasi-static pair, and the row is met with it.

## The sizing's stress ceiling read as a failure

make size printed "ceiling 1.7 V: FAILS" for the committed high band (1.754 V predicted at 2.2 mA), and CI printed that line although no row failed. The ceiling is the sizing's proxy for device stress, the tank's peak swing on the pair's drain, and it runs high against the transistors, which put the pair at 1.84 V at most against the 2.0 V row (tune bench). The tail stays at 2.2 mA, the value that the tail current rows are set around, because the transistors meet the stress row with 0.16 V to spare. The line now calls the ceiling a proxy for device_stress and prints the tune bench's largest pair stress from the last sign-off run beside it, and CI runs make size after the sign-off so that the figure is there.

## The tail current carried the mirror's flicker noise

The tail current sets the amplitude and the amplitude moves the frequency, so the tail current's noise near the offset becomes phase noise. Its noise at 1 MHz was 944 pA/rtHz at tt (.noise at the operating point, tail current as output), 85% from the 4/1 um reference pair multiplied by 110 into the tail, which puts the pushing term near -88 dBc/Hz. The fix has four parts. vbn is fed through an 800 kOhm filter onto 36 pF of nfet gate (a pole near 4.9 kHz with the tail's gates) and is never switched. The tail's current devices are degenerated (90 Ohm under the main leg, about 0.2 V), which divides every noise term that reaches their gates by about 2.3, and are 1.5 um long. en now switches the tail at its cascode gates from a filtered node of their own. The tail current's noise at 1 MHz is 16.7 to 21.3 pA/rtHz over the five corners on the schematic (.noise deck with the tank held at vdd, high band, 1.0 V, outside CI), against a budget of 28.

## Slips met while quieting the tail

The old 1/1.1 um triode replica put the current devices' drains at 0.29 V, which left the degenerated devices in triode (2.06 mA and 226 pA/rtHz), so the replica's triode device is now 1/4 um. An nfet alone passing vbc to the low-band cascode gave it only gsw less a threshold, and tail_current_low fell to 2.352 mA at ss_cold, so a pfet on band (body on vbc) makes it a transmission gate. The pfet cascode that steered the 200 uA branch sat in triode once vbn's branch ran at about 1.1 V and left the branch 1.5% short, so it was removed. The cascode-gate stack added 5 to 8 pA/rtHz through the switched cascode gates until a 100 kOhm and 15.5 pF low-pass was put ahead of them. With the reference pair still 4/1 um the total was 26 to 32.5 pA/rtHz, and a 16/4 um pair was worse through its thermal noise at the higher gm, so the pair is 4/4 um.

## The enable lifted the filtered vbn

Turning the cascodes on takes the current devices from triode to saturation, and their channels give up about 1.4 pC, which lifted the filtered vbn by 32 mV and the tail current by 7% (tail_current_low 2.723 mA at tt) for tens of microseconds. A 0.65 pF capacitor from enb to vbn takes the same charge back at the same edge, and what remains is at most 0.9% of the tail current about 1 us after the edge.

## The varactor's channel lags at 2.4 GHz

The kit's nfet_01v8 model is quasi-static by default, so no sign-off run sees the varactor's channel resistance. The study `make nqs` (outside CI) reruns five tuning points of each band at tt and ff_cold with trnqsmod = 1 on both varactors, read back from each device in every run, and again with each finger split into three series devices. Near 0.8 V the non-quasi-static runs take 11 to 19% off the tank amplitude and the split channel 6 to 11%, well under the 38 to 48% of the small-signal estimate, which applies the channel's resistance at the mean gate bias to the whole swing. The larger effect is on the capacitance. The channel that lags the gate builds less capacitance toward high vtune, so Kvco between 0.1 V points near 0.8 V rises to about 797 MHz/V in the high band (tt and ff_cold), over the 600 MHz/V row, and the band tops rise by up to 121 MHz. BSIM4's non-quasi-static model here is a single relaxation time with the kit's default coefficients, not fitted to this kit, so these figures are a risk for silicon rather than a prediction. The varactor is unchanged, and the remedy is recorded as an attempt (doc/attempts/varactor_channel-1.md).

## The filter's bypass could not pass vbn at ss_cold

A filter on vbn alone settles for about 200 us after the reference appears, so an nfet on enb was first put across its resistor to bypass it while en is low. In a power-up run (iref stepped on, en rising 10 or 20 us later, the bias bench's deck on the schematic core, outside CI) the tail current 45 to 55 ns after the edge was 2.64 mA at tt, but only 1.67 mA at ss_cold after 10 us and 1.90 mA after 20 us, because the nfet cannot pass vbn's 1.14 V there with its gate at 1.71 V. A pfet on en beside it makes a transmission gate, and with en rising 10 us after iref the tail current is within 0.1% of the bias bench's figure at every corner. The 10 us come from the cascode gates' own 1.6 us filter.

## A fault against a stretch row is never caught

The planted fault in the vbn filter was first written against phase_noise, and the sign-off ended it as "the check judged nothing", because it judges no stretch row. The fault is now caught by an own check of the model's tail deck (`python -m devtank.model tail`, the tail current's noise at 1 MHz at tt against 28 pA/rtHz), which runs in seconds, and the phase_noise fault stays on the pending list as a tool limit. A fault against the design's own row push_noise was tried first, but it ran the model bench at five corners one after another and was stopped after 12 minutes of the faults stage, before it ended, so it was not kept.
