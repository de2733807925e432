* Coupled varactor pair

.subckt varactor tp tn vtune vvar vss

* coupling, ten times the varactor's largest capacitance so the gate carries most of the swing
xccp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccp3 tp gp sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccp4 tp gp sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccp5 tp gp sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccn3 tn gn sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccn4 tn gn sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9
xccn5 tn gn sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9

* inversion-mode varactors, L twice minimum for series resistance against Cmax/Cmin; width sets the tuning range
xvp vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04
xvn vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04

* gate feeds, 2 MOhm or more at the low-resistance corner to keep their noise out of the phase noise
xrfp gp vvar vss sky130_fd_pr__res_high_po w=0.35 l=2400
xrfn gn vvar vss sky130_fd_pr__res_high_po w=0.35 l=2400

.ends varactor
