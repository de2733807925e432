Design review
=============

The plan was reviewed twice before the first circuit was drawn, and the changed plan (the devtank architecture document) once more after the first transistor-level runs. Each finding below names its failing case, its severity, the fix (or the reason for none), the test or run that covers it and that run's result. Results come from the latest run of ``signoff run signoff/devtank.toml`` at the five corners, with vco_core simulated from its extraction, unless the row says otherwise.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - An NMOS-only pair gives (2/pi) Itail Rp, not (4/pi); with 2.7 mA and 3 nH the tank reached only 0.44 to 0.73 V in the low band.
     - Binding row (tank_amplitude)
     - Larger inductor and a band-switched tail leg.
     - tune, amp_min_v at five corners
     - Met: 1.182 V least (ss_hot).
   * - 2
     - With the body at vss and the sources at vtune the varactor's threshold rises with tuning; a C-V table at a fixed body reads Kvco 20% low.
     - Binding row (kvco)
     - C-V table as wired (body at vss, sources at vtune, coupling applied in make size); vvar from nfet diodes.
     - make tables, make size; tune, kvco_mhz_v at five corners
     - Met: 517 MHz/V largest (ff_cold).
   * - 3
     - The MIM's 12% corner spread eats a 50 MHz overlap planned at typical.
     - Binding row (band_overlap)
     - 120 MHz or more of overlap at typical; every corner sets res and cap with its process.
     - tune, overlap_mhz at five corners
     - Met: 100 MHz least (ss_hot).
   * - 4
     - A tuning staircase under-reads Kvco about 0.89 times; 200 kOhm switch feeds settle in microseconds.
     - Binding row (kvco); band search
     - Each tuning point is a transient of its own; 20 kOhm switch feeds.
     - tune, band-change run, row band_change_settling (frequency 50 ns after the edge within 1%)
     - Met: 0.146% largest (ss_hot).
   * - 5
     - A t90 taken against the final amplitude passes an oscillator that dies or never settles.
     - Binding row (startup_time)
     - t90 only when the run reached 100 ns and its last 10 ns hold at least 0.2 V within 2% of the 10 ns before.
     - tests/test_measure.py (decaying and still-rising sines refused, a settled one within 1 ns)
     - Pass (the 34 measurement tests of the 45 that make test runs).
   * - 6
     - 0.5 mA into 170 fF holds only 0.17 V per side at 2.73 GHz.
     - Binding row (output)
     - 0.6 mA per follower.
     - tune, out_amp_min_v at five corners; idd_ma at tt
     - Met: 0.616 V least (ss_cold); 4.26 mA at tt.
   * - 7
     - The 1 uA kick decays in about 1 ns while a slow bias brings up the tail, so the start-up measures the simulator.
     - Binding row (startup_time)
     - Tail past critical gm within 3 ns: a 200 uA branch and a kick capacitor on vbn.
     - bias, row tail_enable (en edge to 90% tail current); startup at five corners and 10 mismatch samples
     - Met: 0.71 to 0.91 ns to 90% tail current; t90 8.8 ns largest (ss_hot), 7.2 ns largest of the samples.
   * - 8
     - The ledger did not close: 0.947 pF with 5 nH put the band bottom at 2.31 GHz.
     - Binding rows (band_bottom, band_top)
     - The ledger is printed by make size; see finding 11 for what the ledger showed.
     - make size; tune, f_low_ghz and f_high_ghz at five corners
     - Met: 2.220 GHz (ff_hot) and 2.695 GHz (ss_hot).
   * - 9
     - At a 0.8 V amplitude floor the large-signal Kvco reaches 600 to 690 MHz/V; a second varactor bias above 1.55 V passes 2.0 V.
     - Binding row (kvco)
     - At least 1.0 V of amplitude at high-band mid-tuning; no bias above vvar.
     - make size (Kvco against tuning); tune, kvco_mhz_v and amp_min_v
     - Met: 517 MHz/V largest; the high band holds 1.26 V or more at every corner, and 1.38 V or more at 1.0 V.
   * - 10
     - Leeson's estimate with the unloaded Q is 3 dB optimistic.
     - Stretch row (phase_noise)
     - The model will take the loaded Q from an .ac run of the loaded tank.
     - model bench
     - Pending: the model is not built (signoff/pending).

Second review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - A tuning point started with 0.5 V differential leaves the two varactor gates 0.21 V either side of vvar for microseconds, which under-reads Kvco by about 0.87.
     - Binding row (kvco)
     - Each point starts from the operating point (tank at vdd, gates at vvar) with a differential current kick. The rectification offset that builds up during the run (up to 12 mV at tt) is measured in a first pass and cancelled by a charge injected at the start of the second.
     - tune, row gate_settling (gate mean within 3 mV of vvar over whole cycles of the last 10 ns)
     - Met: 1.63 mV largest (ss_cold).
   * - S2
     - Splitting the varactor at 1.55 and 1.25 V raises the peak Kvco to about 700 MHz/V.
     - Binding row (kvco)
     - The split is dropped. The coupling capacitor is ten times the varactor's largest capacitance, and the amplitude at high-band mid-tuning (1.0 V) is 1.39 V or more at every corner. The stress bounds and the ledger were rechecked by the tune runs and make size.
     - tune, kvco_mhz_v and stress_max_v at five corners
     - Met: 517 MHz/V and 1.92 V largest.

Review of the changed plan
--------------------------

The plan as changed after the first transistor-level runs (the devtank architecture document, with the padding MIM, the 10x coupling capacitor and the 2.2 and 2.6 mA tail) was reviewed again from the specification and that plan alone, with small ngspice checks of a rebuilt core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - The MIM bottom plates (met3 to substrate, 12.37 aF/um2 and 40.99 aF/um) were missing from the schematic. The five coupling plates put 64 to 72 fF on each side, and with them the top of the high band falls from 2.702 to about 2.63 GHz at ss_hot, under 2.65 GHz, once the core is extracted.
     - Binding row (band_top, on the extracted core)
     - Estimated bottom-plate loads in the block schematics (71 fF on each varactor gate, 4.4 fF on each switch end, 2.3 fF on each tank node), removed once the core is drawn; band table rerun.
     - tune at five corners and four crossings
     - The estimates are gone now that the core is drawn. On the extraction the top of the high band is 2.695 GHz at ss_hot, after the fixed plates were cut to 7.4 um, recorded as the second attempt at band_top.
   * - R2
     - The lumped res_high_po model puts half of the feed's 83 fF of poly capacitance (41.5 fF) on each varactor gate, which the real distributed line does not; the silicon would run 0.9 to 2.2% higher than the simulation.
     - Risk without a shown failure
     - Each feed is twelve segments of 200 um, which leaves about 3.5 fF on the gate in the model and in the layout alike.
     - tune at five corners
     - Met: every row; Kvco unchanged within 3%.
   * - R3
     - The 0.6 mA followers slew-limit at 2.86 GHz, so the output amplitude is 0.37 to 0.74 times the tank's and the output's mean level while oscillating is not the quiescent one.
     - Risk without a shown failure
     - No change; the output row holds with three times its margin. The port table now gives the mean level from the transient (0.80 to 1.31 V).
     - tune, out_amp_min_v; mean of outp over the last 10 ns at five corners
     - Met: 0.616 V least against 0.2 V.
   * - R4
     - The gates settle with about 20 us, so after enable or a band change the frequency drifts by up to 6.6 MHz over about 100 us.
     - Risk without a shown failure (band search)
     - The band search must count only after about 100 us, or allow that error; recorded in the architecture document (Notes for the band search) and in the band search's pending entry.
     - none until the band search is built
     - Pending (signoff/pending).
   * - R5
     - The plan's text gave the MIM corner as 11.5% and the feed's low corner as 2.0 MOhm; the kit's edge term makes it +13.9% and -12.9% for an 8.6 um plate, and the feed is 2.06 MOhm at ff_cold.
     - Cosmetic
     - Text corrected.
     - none
     - Done.

The same review reproduced the band table within 0.5 to 1.3%, the inductor's Q and loss, the stress bounds (1.91 V largest), the Kvco peak, the start-up time (8.5 ns at tt, 11.3 ns at ss_hot with a ramped tail) and the supply current (4.25 mA), and found the 0.1 V Kvco grid within 0.6% of a 25 mV sliding window.

Review of the whole-circuit design
----------------------------------

The landed schematic design was read as at a design review: its netlists, benches, measurement code and sizing, and the waveforms of a full sign-off run. Every finding is answered here. Results come from the run of ``signoff run signoff/devtank.toml`` with vco_core extracted (Magic, capacitance only) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 11
     - make size printed a 170 um varactor, a 4 x 29.975 um coupling capacitor and 0.337 pF of padding, while the netlists carry 190 um, 5 x 27.9 um and 0.23 pF after the corner and layout trims. Its Kvco table took every tuning point at the band's smallest corner amplitude and printed 765 MHz/V at ff_cold, where the tune bench measured 556.
     - Documentation of the design; sizing
     - The committed sizes are stated inputs of the sizing (devtank/size.py), each with its reason, and make size prints them beside what the procedure computes. The ledger, band table, averaged amplitude and Kvco are printed for the design as committed, with the drawn core's wiring loads, and Kvco takes each tuning point at its own averaged amplitude. tests/test_size.py fails where a netlist's pair, varactor, coupling MIM, band-switch MIM, switch, fixed plates or buffer differ from make size's print.
     - ``make size``; ``pytest tests/test_size.py``
     - The print matches the netlists (test passes). Without the varactor loss estimate the largest Kvco is 542 MHz/V (high band, ff_cold, 0.85 V), against 517 MHz/V from the tune bench on the extracted core. Band edges at tt as drawn: 2.122 to 2.475 and 2.305 to 2.774 GHz, against 2.145 to 2.480 and 2.341 to 2.779 GHz from the tune bench.
   * - 12
     - The block bench kept its own limit table for a 2.5 and 2.9 mA tail and failed at every corner (tt: 2.177 and 2.568 mA), and nothing ran it.
     - Design's own check (stale)
     - The Python runner and its limits are gone. benches/bias.sp is a plain deck of the core, bias and buffer with the tank held at vdd, and rows of the design's own hold the tail current in each band within 5% of 2.6 and 2.2 mA (tail_current_low, tail_current_high), the enable edge to 90% of the tail current within 3 ns (tail_enable) and the tail and buffer current with en low under 1 uA (tail_off, buffer_off). ``python -m devtank.sim --bench bias`` runs it at the crossings.
     - bias at five corners
     - Met: 2.525 to 2.667 mA and 2.138 to 2.263 mA; 0.91 ns largest (ss_cold); 0.167 uA and 0.007 uA largest.
   * - 13
     - vtune rippled by up to 0.26 V peak to peak behind 1 kOhm with 20 fF of wire (ff_cold, high band, 1.2 V).
     - Binding rows (band edges, Kvco), port definition
     - A bypass of ten 30 um MIM plates (18 pF) from vtune to vss inside the core, drawn with it. A first bypass of 3.6 pF still left 21 to 36 mV on the extracted core. The row vtune_ripple (at most 10 mV peak to peak) holds it, and the README's port table states the pin's capacitance and ripple.
     - tune at five corners, vtune_ripple_mv
     - Met: 9.17 mV largest (ff_cold).
   * - 14
     - A 5 ps step reads the ff_hot band bottom 3.3 MHz low and the high band's top 7.4 MHz low.
     - Binding rows (band edges, Kvco)
     - The tune and core benches measure at 1.25 ps. The gate-offset pass of each tuning point stays at 5 ps.
     - ``python -m devtank.sim --corner ff_hot --step N`` and the same at ss_hot, N = 5, 2.5, 1.25, 0.625 (schematic)
     - From 2.5 to 1.25 ps the top of the high band moves 1.6 MHz (ff_hot), so 2.5 ps is not enough. From 1.25 to 0.625 ps no band figure moves by more than 0.40 MHz. One tune run takes about 4.5 minutes on the extraction.
   * - 15
     - The largest stress (1.914 V at ff_hot) was the band switch's gate to its ends, not the pair's drain to gate as the architecture document said.
     - Documentation; binding row (device_stress)
     - The tune bench keeps one stress trace for each device group and prints stress_pair_v, stress_varactor_v, stress_switch_v and stress_tail_v beside stress_max_v. The architecture document names the switch. The dip of the switch's ends below vss is their on-state swing (the switched capacitor's current through the switch's channel), which only a wider switch, with more off-state capacitance and a smaller band step, would shrink, so it stays.
     - tune at five corners
     - Met: 1.920 V largest (ff_cold), set by the band switch (gsw to an end); the pair reaches 1.840 V (ff_hot), the varactors 1.761 V (ss_cold) and the tail 1.583 V (ff_hot).
   * - 16
     - Averaging charged a varactor channel and gate loss of 8 to 10 kOhm that the kit's nfet_01v8 cannot show, and lumped the inductor's loss in series where its netlist splits it with a substrate branch, so it read the tt amplitude at 0.4 V 16 and 17% below the tune bench.
     - Binding row (model_amplitude)
     - The model (devtank/model.py) takes the tank's loss and susceptance from an .ac run of the whole VCO with the extracted core and the inductor network as drawn, adds back the pair's small-signal conductance from its swept current, and so carries exactly the losses that the transistors carry. The sizing's inductor is now the drawn network (Q = 10.00 at 2.4 GHz). The silicon loss that the kit leaves out is estimated in the sizing and stated in the datasheet with its effect on amplitude, start-up margin and Kvco. make size prints the averaged amplitude with and without it.
     - model bench at five corners (tt judged)
     - Met: amp_error_pct 7.56% at tt (model 1.203 and 1.232 V against 1.283 and 1.333 V at 0.4 V), 6.1 to 10.3% at the other corners. The silicon estimate takes 6.9% (low band) and 9.5% (high band) off the averaged amplitude at 0.4 V as drawn.

Review of the drawn core
------------------------

The plan as changed for the drawn core (the devtank architecture document with the extracted band table, the 0.23 pF fixed plates, the 18 pF vtune bypass, the 1.25 ps step, the merged extraction and the bias bench) was reviewed again from the specification and that plan alone, with small ngspice decks of a stand-in core built from the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - The plan quoted the core bench at 2.524 GHz (per finger) and 2.524 GHz (merged) at ss_hot, under the 2.65 GHz row, beside a band table that gives 2.695 GHz for the same point.
     - Binding row (core_band_top), documentation
     - The 2.524 GHz pair was run with the 8.6 um fixed plates, before the cut. The core bench was run again on the current layout, per finger and merged, in the high band at 1.6 V and the low band at 0.4 V, and the plan quotes those figures.
     - core deck at ss_hot, per finger and merged (outside CI); ``signoff run signoff/vco_core.toml``
     - 2.7020 and 2.7060 GHz at 1.6 V, 2.0861 and 2.0857 GHz at 0.4 V. core_band_top met: 2.702 GHz least (ss_hot).
   * - D2
     - The crossings table still gave the old schematic (0.31 pF plates), so the band rows had not been checked at the crossings for the drawn core.
     - Risk (corners not closed)
     - The tune, start-up and bias benches were run at the four crossings on the extraction. No row is missed there, so no crossing becomes a row of its own.
     - ``python -m devtank.sim --extracted`` at the four crossings
     - Every row holds. The lowest margin is the band bottom at ss, 85 C, 1.71 V with low R and C (2.221 GHz, 29 MHz inside).
   * - D3
     - A 0.6 mA follower sink slews at about 4 V/ns into 150 fF, so the output at the top of the band is compressed (0.76 V peak to peak in a stand-in deck at ss_hot) and its mean rises. A 1.2 mA sink would put the typical supply past 5.2 mA.
     - Risk
     - No change. The output row is taken at every tuning point, the top of the band included, with four times its margin. The datasheet will state the output swing against frequency.
     - tune, out_amp_min_v at five corners
     - Met: 0.616 V least (ss_cold).
   * - D4
     - A band change to the high band charges both switch ends from vss to vmid, which the plan gave as 1.8 pF, so vmid would dip by about a third and recover at a rate the plan did not give.
     - Risk (band search)
     - vmid carries 3.6 pF behind about 3.3 kOhm (the plan's 1.8 pF was a text error, now corrected), so the dip is about a quarter and recovers with 12 ns. The band-change run measures the frequency 50 ns after the edge.
     - tune, row band_change_settling
     - Met: 0.146% largest (ss_hot), 0.33% at the ss, -40 C, 1.89 V crossing.
   * - D5
     - Loading the kit costs about 19 s a start, so a tune bench that started ngspice for each of its runs would spend over an hour on loading alone, and the plan gave no CPU budget.
     - Risk (CI time)
     - Each bench already runs all its points in one ngspice session. The plan now gives the budget (about 4.5 minutes a corner for the tune bench on the merged extraction).
     - ``bash .ci/run`` in a clean clone
     - Exit 0 in 10 min 11 s on 8 cores (37 min of CPU), SIGNOFF OPEN for devtank with only model_amplitude open, SIGNOFF PASS for vco_core.
   * - D6
     - The varactor's stress was quoted as 1.76 V, while vvar + k A/2 - vtune in the high band at 0.4 V gives about 1.79 V.
     - Documentation
     - No change. The figure is measured by the bench as the largest gate-to-vtune voltage over every run, while the estimate assumes a gate swing of exactly k A/2 about vvar. Either is under 2.0 V.
     - tune, stress_varactor_v at five corners
     - 1.761 V largest (ss_cold).
   * - D7
     - The plan said that the corners move every frequency by 4 to 4.5% (the extraction shows 2.5 to 3.5%) and that the pair's two devices share one centroid (their drains alternate, so their centroids lie one drain pitch apart).
     - Documentation
     - Both sentences corrected.
     - none
     - Done.

The same review recomputed the band edges, overlaps and margins, the supply current, the inductor's Q and loss, the gate feeds' 20 us time constant, the pair's and the switch's stress, and the start-up margin, and found them sound. It also found that the merged devices give the same current, gm and gate capacitance as their fingers, that Gear at 1.25 ps agrees with trapezoidal integration within 0.2 MHz, that the vtune bypass behind 1 kOhm moves the tuning points by under 2 MHz and no Kvco, and that Kvco windows offset by 0.05 V read 0.5% lower than the 0.1 V grid.

Review of the band search plan
------------------------------

The band search section of the plan was reviewed before design from the specification, the plan and the VCO's datasheet, by arithmetic alone. The search is now built, and each finding's run is in the last column. The logic bench figures come from ``signoff sim signoff/devtank.toml search --corner tt`` on the design as committed, with the stall watch of finding S1.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 17
     - A counter cleared only through the fdiv domain keeps its last value when fdiv stops, so a search after en falls reads a stale count that passes the range check and picks a band that does not hold the target.
     - Band search
     - A free-running Gray counter synchronized into clk, each count the difference of two samples, and error when the band step is outside 105 to 150 counts.
     - search bench, cases fdiv missing from reset, fdiv stopped after a good search, fdiv stopping in the last 2 us of each window
     - Met: search_failures 0 of 45431 checks. Every stop that leaves a watched clk cycle without an fdiv edge ends in error with band restored. A stop within the last three clk cycles of the high window ends with a normal choice and takes at most 2 counts off it (80 ns before the end: 1287 against 1289 counts at tt; 30 ns: none), and a gap under 62.5 ns at most 4 counts of a window. At W = 512 that moves the threshold by at most 5.7 MHz (low window) or 2.3 MHz (high window).
   * - 18
     - A prescaler one modulus off (33 at tt) gives counts that a working VCO gives at ss_hot, and no count check can see it.
     - Band search
     - No logic fix is possible. The README, the architecture document and the datasheet state the synthesizer's conditions (prescaler exactly 32 with its modulator stopped, en high, iref on, vtune at 1.0 V from 100 us before start until done).
     - none (a condition of use)
     - Stated.
   * - 19
     - No run shows the whole circuit with the band search acting; a full search would take about 44 min a corner.
     - Binding row (search_transistors)
     - W and the settle time are parameters, so the whole-circuit run can use W = 64 and a 4-cycle settle.
     - cosim bench at every corner (``signoff run signoff/devtank.toml``)
     - Met: search_transistors 0 at all five corners. The measuring search picks the low band for 2.26 GHz and the selection the high band for 2.64 GHz, and each count lies within 0.85 of the run's own count over its window (146 and 161 at tt, 140 and 157 at ss_hot). A corner takes about 6 minutes on one thread.
   * - 20
     - The stock flow has no slow or fast Liberty for sky130hd, so CORNERS = slow fast stops at floorplan.
     - Binding rows (flow_violations, slack_slow, slack_fast)
     - The flow script sets SLOW_LIB_FILES and FAST_LIB_FILES to the kit's ss_100C_1v60 and ff_n40C_1v95 libraries.
     - flow bench (``signoff run signoff/devtank.toml``)
     - Met: flow_violations 0, slack_slow 0.336 ns (hold, setup 5.097 ns), slack_fast 0.177 ns (hold, setup 9.230 ns), flow_reset_unknown 0, 8572 um2 in 790 cells.
   * - 21
     - A search before each lock (100 us of vtune hold and 36 us of search) does not fit a 150 us turnaround.
     - Band search
     - One measuring search after power-up and a selection mode that decides from the held counts.
     - search bench, target swept from 2.25 to 2.65 GHz in 2 MHz steps in both modes at five corners
     - Met: no wrong choice; a selection raises done on the second clk edge after start.

Review of the drawn core and the model
--------------------------------------

The landed drawn core, model and datasheet were read at a design review with reruns of single tuning points and one-plate MIM extractions. Results come from ``signoff run signoff/devtank.toml`` on the design as committed unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 22
     - The pair's end dummies had gate and outer side at vss and the inner side on a tp drain, so they saw v(tp), up to 2.79 V at ff_hot, while the stress figure took the pair from tp, tn and tail alone and read 1.92 V.
     - Binding row (device_stress)
     - Tail on the row's odd and end columns with the dummies wholly on tail (seven drain columns each for tp and tn), and a stress figure over every terminal pair of every transistor in the core's schematic.
     - tune, stress_max_v at five corners; tests/test_measure.py (stress of known waveforms, a device on an unprobed net refused, every core net written by the tune deck)
     - Met: 1.971 V largest (ff_cold, switch gate to drain); pair 1.835 V largest. The widened figure first read 2.01 V across the band inverter, fixed by the gsw decoupling (design notes).
   * - 23
     - Magic counts each MIM's plate overlap a second time beside the device, about 21 fF across the tank, which hid all but a few MHz of the band bottom's margin.
     - Binding rows (band_bottom, band_overlap)
     - The simulated extraction drops each MIM's own plate term, computed from its drawn plates and the kit's tech file, except on the vtune bypass (the sign-off refuses a netlist under half of Magic's capacitance; pending row vtune_bypass_plates). Fixed plates 7.6 um and switched plates 13.8 um re-centre the bands.
     - tests/test_mim_plates.py (one-plate extractions of every size the core uses); tune at five corners and four crossings
     - Met: bottom 2.217 GHz (ff_hot, 33 MHz inside), top 2.687 GHz (ss_hot, 37 MHz inside), overlap 87 MHz (ss_hot); at the crossings 2.218 GHz, 2.699 GHz and 96 MHz. The vtune ripple with the bypass corrected too is 9.95 mV at ff_cold (run outside CI).
   * - 24
     - The README's main command simulated the schematic, which carries no wiring and misses two rows (2.277 GHz and 619 MHz/V at tt).
     - Documentation, usability
     - make sim builds and simulates the extraction by default and spreads the tune bench over parallel workers; the schematic takes SCHEMATIC=1 and the command says what it ran.
     - make sim in a fresh clone (8 cores)
     - The extraction ran: 2.140 GHz at the band bottom and 486 MHz/V at tt, in 67 s for the first run (venv, layout, extraction and tune bench) and 45 s for the second.

Review of the changed plan with the band search
-----------------------------------------------

The plan as changed here (the architecture document with the re-centred bands, the gsw decoupling, the plate correction and the band search as built) was reviewed again from the specification and that plan alone, with small ngspice, Python and Icarus experiments. The reviewer read a version whose frequency-plan text still named the 7.4 um plates. No binding row fails on its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - A short gap of fdiv in the low-band window (up to about 0.37 us at ss_hot) lowers fL by up to 26 counts, which passes the step check and moves the threshold 37 MHz toward the high band's bottom, leaving 11 MHz against a 24 MHz budget, and the counts are held as valid.
     - Band search
     - A stall watch: two equal synchronized samples during a window end the search in error. A gap longer than 62.5 ns is always caught.
     - search bench, new case fdiv_gap (70, 150 and 300 ns in the middle of each window, five corners); the same bench with the watch removed (Icarus, outside CI)
     - Met: every gap ends in error with band restored, 0 failures; without the watch 68 failures.
   * - S2
     - At W = 64 one count is 16 MHz, so counting and target rounding alone approach the 47.8 MHz margin, and 2.642 to 2.650 GHz round above the target limit of 165.
     - Risk (W = 64)
     - W = 64 serves only the whole-circuit run, whose targets (2.26 and 2.64 GHz, 141 and 165) lie at least 68 MHz from the threshold. The architecture document states that the error budget holds for W of 256 or more.
     - none
     - Stated.
   * - S3
     - A clock-group or false-path constraint between clk and fdiv removes the Gray bus from timing, so nothing would check the skew that the synchronizer relies on.
     - Risk (flow rows)
     - The flow's SDC must bound the Gray bus to the first synchronizer stage with set_max_delay and declare only the other paths asynchronous. Recorded in the architecture document and the pending flow entry.
     - flow bench, Gray bus paths counted in each one-corner timing session
     - Met: all 12 paths from the counter to the first synchronizer stage are timed by the 11 ns bound, with 9.81 ns of slack at the slow corner and 10.65 ns at the fast one. No hold path from fdiv to clk and no path from clk to fdiv is timed, and the flow script fails if either is.
   * - S4
     - The 47.8 MHz decision margin comes from the model's curves, which read up to 1.6% off the transistors, and the crossings were not searched.
     - Risk
     - The datasheet gives the margin on the tune bench's transistor points at the five corners beside the model's, and the architecture document gives it at the four crossings. The testbench's 20 MHz pass mark stays as the choice rule of the bench.
     - tune at five corners and four crossings
     - Transistor margin 42.1 MHz least at the corners (ss_hot) and 42.4 MHz at the crossings (ss_cold, 1.89 V), against about 24 MHz of budget.
   * - S5
     - Documentation: the frequency plan still named 7.4 um plates; the gsw decoupling is 0.89 pF, not 1 pF; the core row's conservatism was quoted against another bench; three start-up figures had no stated definition.
     - Documentation
     - Corrected. The core bench on Magic's netlist reads 27.3 MHz below the same bench on the corrected netlist, and the start-up paragraph gives the model's start-up margin.
     - core bench on both netlists at ss_hot (outside CI)
     - 2.6707 and 2.6980 GHz.

The same review recomputed the overlaps from the band edges, the MIM corner spread, the stress bounds, the tail headroom, the start-up time, the supply current, the buffer's swing, the gate feeds' time constant, the search's count limits and timing at W = 512, the Gray sampling and wrap, the reset sequence, the planted fault and the CPU time of the tune and logic benches, and found them sound.

Review of the band search and the core repairs
----------------------------------------------

The landed band search, the core's repairs and the documents were read at a design review, with the tune deck reversed at five corners, Icarus runs of the search with fdiv stopped near the window's end, and a noise study of the tail. Results come from the latest ``signoff run signoff/devtank.toml`` on the design as committed unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 25
     - The tune bench changed the band only from low to high. From high to low the switch crosses its lossy half-on state while the extra tail leg's gate is still rising, and the review's reversed runs read 0.534% at 50 ns (ss_cold) and a tank dip to 0.540 V (ss_hot), which no bench measured.
     - Binding row (band_change_settling)
     - The tune bench runs both directions at 1.0 V at every corner (29 runs), band_change_settling takes the worse, and the post prints the least tank amplitude through each change. The datasheet gives both directions.
     - tune at five corners
     - Met: 0.456% at worst (ss_cold, low to high) against 1%, 0.019% at worst from high to low, now that the low-band leg's cascode gate follows a transmission gate (findings 30 and 31). The tank's least amplitude through a change is 0.619 V (ss_hot, high to low). On the design before the tail's change the same bench read 0.534% (ss_cold, high to low) and 0.522 V.
   * - 26
     - search_failures fails a choice only within 20 MHz of an edge, looser than the decision's 23.6 MHz error budget, and the least-margin figure gated nothing, so a weight leaving 21 MHz would pass.
     - Binding row (search)
     - A row of the design's own, search_margin: the search bench's least margin over the five corners' curves, at least 24 MHz. The planted logic fault is still caught by search_failures.
     - search bench; faults stage with target_bottom_refused
     - Met: 48.91 MHz (ss_hot), against 28 MHz since the error budget gained the filtered vbn's step after a band change. The planted fault is caught.
   * - 27
     - The README, the datasheet and finding 17's result said that every fdiv stop ends in error, but a stop in the last two or three clk cycles of the high window, or a gap shorter than about two cycles, ends with a normal choice.
     - Documentation
     - The bound is stated in the README, the datasheet, the architecture document and finding 17's row: at most 4 counts off a window for a short gap and 2 for a stop in the high window's last watched cycle, 5.7 MHz (low window) or 2.3 MHz (high window) on the threshold at W = 512.
     - search bench, cases fdiv stopping 80 and 30 ns before the end of the high window
     - Met: both end with a normal choice, 1287 against 1289 counts at tt for 80 ns and no count lost for 30 ns, within the bound. Every gap of 70 ns or more ends in error.
   * - 28
     - The output mean disagreed between the documents and its run, the changes list kept the stale 7.4 um plates, the datasheet typed the weight 37/128 into its text, and make size printed "ceiling 1.7 V: FAILS" in CI's log with no row failing.
     - Documentation
     - The output mean is 0.78 to 1.30 V from the model bench's transient in both port tables, the changes list points at the plate entry, the datasheet reads A_NUM from the RTL and stops if the search bench used another weight, and make size calls the ceiling a proxy for device_stress and prints the tune bench's largest pair stress beside it. CI runs make size after the sign-off.
     - make datasheet; make size in CI
     - Met: the datasheet reads 37/128 from the RTL; make size prints the ceiling as a proxy beside the transistors' 1.835 V (ff_hot) against the 2.0 V row.
   * - 29
     - The phase-noise estimate left out the tail's low-frequency noise through the frequency pushing (61.8 MHz/mA at tt, up to 101.5 MHz/mA), which the review put at -87.7 dBc/Hz at 1 MHz against the -110 dBc/Hz stretch row. The row held only because the model omitted the path.
     - Stretch row (phase_noise)
     - The model adds the pushing term at every point and corner, with Kpush from the whole VCO with the tail current alone stepped by 1% each way (the model's own equations read it about a quarter low) and the tail current's noise from .noise at the operating point, and prints each term and the noise's breakdown by device. The bias and tail take the mirror's noise out of the tail current (findings 30 to 33). A row of the design's own, push_noise, holds the pushing term at the budget's -114 dBc/Hz. The planted fault vbn_filter_shorted (the filter resistor 0.8 um long) must fail an own check of the model's tail deck (the tail current's noise at 1 MHz at tt against 28 pA/rtHz), because the sign-off judges no stretch row and a fault against phase_noise can never be caught (pending, 'tool:').
     - model bench at five corners; faults stage
     - Met: the fault reads 373 pA/rtHz at tt and is caught. phase_noise -115.0 dBc/Hz at worst (ff_cold, high band, 1.3 V), push_noise -116.7 dBc/Hz (ff_cold), Kpush up to 103.0 MHz/mA (ff_cold) and the tail current's noise at 1 MHz 16.7 to 23.4 pA/rtHz. On the design before the change the same estimate read -85.0 dBc/Hz at tt (model bench, outside CI).

Review of the phase-noise change to the plan
--------------------------------------------

The plan's paragraph on the tail's low-frequency noise (finding 29's fix) was reviewed with the specification and the whole plan by arithmetic. Results come from ``signoff run signoff/devtank.toml`` on the design as committed unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 30
     - A filtered vbn cannot be switched by en: a larger gate and a filter of tens of picofarads take far longer than 3 ns to charge, and a vbn pulled low while en is low drains through the filter resistor for tens of microseconds. Switching vbc instead would cut the 200 uA branch's own cascode, and the low-band leg's gate fed through 200 kOhm leaves 2.2 of 2.6 mA at 3 ns.
     - Binding rows (tail_enable, tail_current_low, tail_off)
     - vbn stays biased and filtered while en is low. en switches the tail's cascode gates from a filtered replica node of their own (vcasc) through a transmission gate, and the 200 uA branch's cascode takes vcasc directly. The low-band leg's cascode gate follows vbc through a transmission gate that is on only in the low band.
     - bias bench at five corners
     - Met: tail_enable 0.90 ns at worst (ss_cold), tail_current_low 2.571 to 2.624 mA, tail_off 0.174 uA at worst (ss_cold).
   * - 31
     - The current devices' channel charge at the enable edge steps the filtered vbn, +24% of tail current for tens of microseconds with a gate 20 times larger.
     - Binding rows (tail_current_low, tail_current_high)
     - The gate stays small (1.5 um fingers, 330 um main leg) with degeneration for the rest, and a 0.65 pF capacitor from enb gives back the charge at the same edge, which alone lifted vbn by 32 mV.
     - bias bench at five corners; an enable in the high band at five corners (bias bench variant on the schematic core, outside CI)
     - Met: tail_current_low within 1.2% of 2.6 mA and tail_current_high within 2.7% of 2.2 mA at every corner. The high-band enable reads within 0.01% of the same run 60 ns later.
   * - 32
     - The filter's budget did not close: 400 kOhm and 40 pF with the mirror left nothing for the tail device.
     - Stretch row (phase_noise)
     - The budget is the row's: the pushing term at most -114 dBc/Hz, allocated per source with the tail's own thermal noise as a floor. 800 kOhm onto 36 pF of nfet gate, a 4/4 um reference pair, and degeneration of about 0.2 V under both legs.
     - model bench, tail current noise with its breakdown at five corners
     - Met: 16.7 to 21.3 pA/rtHz in the high band and 18.3 to 23.4 in the low band. At tt the main leg's own noise is 76% of the power and the filter resistor 2.8%.
   * - 33
     - Check, not a fault: a switched cascode gate driven from a weaker node than vbc can raise the cascode gates' share of the tail noise (about 1.1 pA/rtHz before the change).
     - Check
     - The cascode gates' replica feeds vcasc through a 100 kOhm and 15.5 pF low-pass, because without it the stack added 5 to 8 pA/rtHz. The breakdown is printed at every corner.
     - model bench breakdown at five corners
     - Met: no cascode or cascode-gate device among the six largest sources at tt (the smallest of them is 2.5 pA/rtHz).

Review of the changed plan with the quiet tail
----------------------------------------------

The plan as changed for the quiet tail (the architecture document with the filtered vbn, the enable at the cascode gates, the degenerated legs and the band search's error table) was given with the specification alone to one reviewer, who worked it by arithmetic and with a stand-in bias and tail built from kit devices in ngspice (tt and corner sweeps, no project netlist).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T1
     - The filter settles with its 33 us time constant after iref appears. With iref on only 100 us before a measuring start, the tail current is 8.9% low in the low window and 5.1% in the high one, which moves the threshold by about 12 MHz (more at 100 MHz/mA or a high resistor corner), outside the error budget, and the count checks cannot see it.
     - Binding (band search margin)
     - A transmission gate shorts the filter resistor while en is low, and iref must be on with en low for at least 10 us before en rises (250 us otherwise). An nfet alone could not pass vbn's 1.14 V at ss_cold.
     - a power-up variant of the bias bench on the schematic core (iref stepped on, en 10 us later), five corners, outside CI
     - Met: the tail current 45 to 55 ns after the edge is within 0.1% of the bias bench's figure at every corner. The nfet-only bypass had left 1.90 mA at ss_cold after 20 us.
   * - T2
     - One compensation capacitor cannot fit both bands and every corner, because the MIM's charge does not track the channel charge, and the bias bench enables only in the low band. The stand-in reads up to about -4% at ss, -40 C, 1.89 V in the high band.
     - Risk (tail_current_low, tail_current_high)
     - None yet beyond the run below. The proposed fix is a compensation per leg that tracks the transistor corner (a MOS capacitor or a dummy current device), with the low-band share switched by the band.
     - enables in each band at the five corners and at the four supply crossings (ss at 1.89 V, ff at 1.71 V), against the settled current with en high from the start (bias bench variants on the extracted core, outside CI)
     - Open as a risk: the tail current 45 to 55 ns after an enable runs from 1.9% under its settled value (ss_cold at 1.89 V, high band) to 1.7% over it (ff_hot at 1.71 V, low band), inside the rows' 5% at every case.
   * - T3
     - The plan's phase-noise figure left out the pushing term.
     - Documentation
     - The model carries it (finding 29).
     - model bench at five corners
     - Met: -115.0 dBc/Hz at worst with the term.
   * - T4
     - The noise was shown in the high band at 1.0 V only, and the low-band leg's degeneration was not stated.
     - Risk
     - The low-band leg carries 495 Ohm (two of the 990 Ohm units), and the model's tail deck runs both bands at every corner against the worst Kpush of each point.
     - model bench at five corners
     - Met: push_noise -116.7 dBc/Hz at worst.
   * - T5
     - Arithmetic: the vbn step after a band change decays to about 4%, not 2%, after 100 us; the claim that the thermal floor alone puts -120 dBc/Hz out of reach did not follow from the plan's own figures; the filter's settling had no tolerance.
     - Documentation
     - Corrected in the plan: 4% after 100 us, the legs' flicker named as the limit, and the power-up settling given with its tolerance and the bypass.
     - none
     - Stated.

The same review found the budget arithmetic, the filter's attenuation, the degeneration's drop, the search budget's sum, the supply current, the tail current with en low and the enable speed sound. It did not run the project's netlists, Kpush at any corner, the tune, search or cosim benches, or mismatch.
