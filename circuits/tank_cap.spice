* Fixed tank capacitance

.subckt tank_cap tp tn vss

* differential MIM, drawn as two plates of opposite orientation so each node sees one bottom plate
* 0.23 pF in all. The drawn core's wiring and plate parasitics add about 0.1 pF at the top of the
* band, so the plates were cut from 8.6 um to re-centre the bands on the extracted core.
xcfixa tp tn sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xcfixb tn tp sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

.ends tank_cap
