* Band switch

.subckt band_switch tp tn sp sn gsw feed band vmid vdd vss

* switched capacitors, on minus off sets the band step and so the low band's bottom against the overlap
xcsp1 tp sp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8
xcsn1 tn sn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

* switch, wide for at most 11 Ohm on at ss, 1.71 V, 85 C
xsw sp gsw sn vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=50 ad=29.0 as=29.0 pd=229.0 ps=229.0

* band inverter, gsw high in the low band
xinvp gsw band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn gsw band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate decoupling, 1 pF, top plates on vss
* The ends swing about 0.1 V in the low band, and without it the switch's own gate capacitance
* carried that onto gsw, which rose 0.1 V past vdd and put 2.01 V across the inverter at ff_cold.
xdecap1 vss gsw sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecap2 vss gsw sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdecap3 vss gsw sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* feed driver, ends at vss when on and at vmid when off so no junction forward-biases
xfeedp feed gsw vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeedn feed gsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* end feeds, about 20 kOhm so a band change settles within 50 ns
xrsp sp feed vss sky130_fd_pr__res_high_po w=0.35 l=19
xrsn sn feed vss sky130_fd_pr__res_high_po w=0.35 l=19

.ends band_switch
