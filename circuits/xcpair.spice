* Cross-coupled pair

.subckt xcpair tp tn tail vss

* three times the Andronov-Hopf minimum width at ss, 1.71 V, 85 C; minimum L for gm and least capacitance
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=27.58 l=0.15 nf=14 ad=7.9982 as=7.9982 pd=63.28 ps=63.28
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=27.58 l=0.15 nf=14 ad=7.9982 as=7.9982 pd=63.28 ps=63.28
* one dummy finger at each end of the row, every terminal on tail so that no dummy spans the tank
xdummy tail tail tail vss sky130_fd_pr__nfet_01v8 w=3.94 l=0.15 nf=2 ad=1.1426 as=1.1426 pd=9.04 ps=9.04

.ends xcpair
