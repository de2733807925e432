* VCO core
* The drawn core: pair, varactors, band switch, fixed capacitance and tail.

.include xcpair.spice
.include varactor.spice
.include band_switch.spice
.include tank_cap.spice
.include tail.spice

.subckt vco_core tp tn vtune vvar band vmid vbn vbc vdd vss

xpair tp tn tail vss xcpair
xvar tp tn gp gn vtune vvar vss varactor
xswitch tp tn sp sn gsw feed band vmid vdd vss band_switch
xfixed tp tn vss tank_cap
xtail tail main main_source extra extra_source extra_gate band gsw vbn vbc vss tail

.ends vco_core
