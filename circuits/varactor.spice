* Coupled varactor pair

.subckt varactor tp tn vtune vvar vss

* coupling, ten times the varactor's largest capacitance so the gate carries most of the swing
xccp1 tp gp sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccp2 tp gp sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccp3 tp gp sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccp4 tp gp sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccn1 tn gn sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccn2 tn gn sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccn3 tn gn sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975
xccn4 tn gn sky130_fd_pr__cap_mim_m3_1 w=29.975 l=29.975

* inversion-mode varactors, L twice minimum for series resistance against Cmax/Cmin; width sets the tuning range
xvp vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=170 l=0.5 nf=34 ad=49.3 as=49.3 pd=359.72 ps=359.72
xvn vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=170 l=0.5 nf=34 ad=49.3 as=49.3 pd=359.72 ps=359.72

* gate feeds, 2 MOhm or more at the low-resistance corner to keep their noise out of the phase noise
xrfp gp vvar vss sky130_fd_pr__res_high_po w=0.35 l=2400
xrfn gn vvar vss sky130_fd_pr__res_high_po w=0.35 l=2400

.ends varactor
