* Coupled varactor pair

.subckt varactor tp tn gp gn vtune vvar vss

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
* make size gives 170 um for 2.15 to 2.81 GHz at typical; 190 um covers the 4% MIM corner spread found in the corner runs
xvp vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04
xvn vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=55.1 as=55.1 pd=402.04 ps=402.04

* gate feeds, 2 MOhm or more at the low-resistance corner to keep their noise out of the phase noise
* Twelve segments of 200 um rather than one body, so the poly capacitance is spread along the feed
* and only about 3.5 fF of it sits on the gate.
xrfp1 gp fp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp2 fp1 fp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp3 fp2 fp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp4 fp3 fp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp5 fp4 fp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp6 fp5 fp6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp7 fp6 fp7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp8 fp7 fp8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp9 fp8 fp9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp10 fp9 fp10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp11 fp10 fp11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfp12 fp11 vvar vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn1 gn fn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn2 fn1 fn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn3 fn2 fn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn4 fn3 fn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn5 fn4 fn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn6 fn5 fn6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn7 fn6 fn7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn8 fn7 fn8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn9 fn8 fn9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn10 fn9 fn10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn11 fn10 fn11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfn12 fn11 vvar vss sky130_fd_pr__res_high_po w=0.35 l=200

* tuning pin bypass, five plates each side
* The two varactor channels pump about 8 mA peak of second-harmonic current into vtune. About
* 18 pF holds the pin's ripple within 10 mV peak to peak behind a 1 kOhm loop-filter resistor,
* where 3.6 pF left 21 to 36 mV on the extracted core.
xbypassp1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassp2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassp3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassp4 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassp5 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassn1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassn2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassn3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassn4 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypassn5 vtune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends varactor
