* devtank tail source

.subckt tail tail main extra gate band vbn vbc vss

* main leg, 2.2 mA
* 22 fingers of 10 um at L = 0.5 um, 11 times the bias diode. 10 uA/um keeps Vdsat near 0.2 V
* and the gate capacitance near 1 pF, which the bias must charge within 3 ns.
xmain_current main vbn vss vss sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76
* same fingers at L = 0.15 um, so the cascode needs under 0.2 V of the 0.45 V floor
xmain_cascode tail vbc main vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76

* low-band leg, 0.4 mA
* 4 fingers of the main leg's units, so the ratio tracks
xextra_current extra vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xextra_cascode tail gate extra vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* low-band switch
* The block has no vdd, so band cannot be inverted here. The extra cascode's gate is fed from vbc
* through about 200 kOhm and pulled to vss by an nfet on band. The feed draws about 5 uA from vbc in
* the high band only, which lowers vbc by about 60 mV there.
xfeed vbc gate vss sky130_fd_pr__res_high_po w=0.35 l=200
* 0.13 pF supplies the cascode's channel charge at the enable edge, so its gate dips by under 0.1 V
xgatecap gate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 1 um holds the gate within a few mV of vss against the feed
xband gate band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tail
