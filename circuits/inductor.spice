* Tank inductor model
* Lumped differential spiral in the form of the inductor model of "Bifurcation
* Analysis of an LC Tank VCO Including the Variable Capacitance", Section 2.1:
* series L and R per half, winding capacitance across the terminals, and an
* oxide capacitance to a substrate branch at each terminal. 6.0 nH differential,
* Q = 10 at 2.4 GHz with the substrate loss included. The inductor is not drawn.

.subckt inductor tp tn ct vss

* winding, half a side each
lhalfp tp np 3.0n
rhalfp np ct 4.125
lhalfn tn nn 3.0n
rhalfn nn ct 4.125

* interwinding capacitance
cwinding tp tn 8f

* oxide and substrate, each terminal
coxp tp subp 40f
rsubp subp vss 600
csubp subp vss 60f
coxn tn subn 40f
rsubn subn vss 600
csubn subn vss 60f

.ends inductor
