* Fixed tank capacitance

.subckt tank_cap tp tn vss

* differential MIM, drawn as two plates of opposite orientation so each node sees one bottom plate
* 0.24 pF in all. The plates place the bands on the extracted core, wiring included, with the
* top of the high band and the bottom of the low band each about 35 MHz inside their limits.
xcfixa tp tn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xcfixb tn tp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

.ends tank_cap
