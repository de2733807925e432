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
