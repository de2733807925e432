* Fixed tank capacitance

.subckt tank_cap tp tn vss

* differential MIM, drawn as two plates of opposite orientation so each node sees one bottom plate
* 0.31 pF in all, trimmed from make size's 0.34 pF to centre the bands over the corner runs
xcfixa tp tn sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcfixb tn tp sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

.ends tank_cap
