* devtank output buffer

.subckt buffer vdd vss tp tn vbuf outp outn

* followers
* 16 um in 4 fingers at L = 0.15 um. The input capacitance is about 11 fF a side, and the
* output still holds twice the 0.2 V that the output row needs with 1.0 V of tank amplitude.
xfollowp vdd tp outp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xfollown vdd tn outn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* sinks, 0.6 mA each
* 15 fingers of the bias diode's 2 um at L = 0.25 um. 20 uA/um keeps the drain capacitance small,
* and the outputs stay above 0.5 V, well clear of the sinks' Vdsat.
xsinkp outp vbuf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7
xsinkn outn vbuf vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7

.ends buffer
