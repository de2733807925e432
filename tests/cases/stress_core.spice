* Stress test core
* One device of each group of the real core, on the nets that the tune test cases drive.

.subckt xcpair tp tn tail vss
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends xcpair

.subckt varactor gp vtune vss
xvp vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends varactor

.subckt band_switch sp sn gsw vss
xsw sp gsw sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends band_switch

.subckt tail tail main vbc vss
xcascode tail vbc main vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tail

.subckt vco_core tp tn vtune vbc vss
xpair tp tn tail vss xcpair
xvar gp vtune vss varactor
xswitch sp sn gsw vss band_switch
xtail tail main vbc vss tail
.ends vco_core
