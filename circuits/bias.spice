* devtank bias mirror

.subckt bias vdd vss en iref vbn vbc vbuf vvar vmid

* reference
* 4/1 um takes the 20 uA at 5 uA/um, which puts iref near 0.8 V, and L = 1 um keeps the copy accurate
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same size as the reference, so 20 uA reaches the pfet diode
xcopy pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet mirror
* Fingers of 10 um at L = 0.5 um carry 10 uA each (1 uA/um). The pfet threshold is near 1.0 V,
* so the density is kept low to leave the diode some drain room at 1.71 V.
* two fingers, 20 uA
xpdiode pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* gate at vss and 5 uA/um like the output cascodes, so the diode sees the outputs' drain voltage
xpdcascode pgate vss pdrain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two fingers, 20 uA into the cascode gate stack
xpcascode vbc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* one finger, 10 uA into the varactor gate stack
xpvaractor vvar pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twenty fingers, the 200 uA intermediate branch (10 times iref)
xptail tfeed pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* four fingers, 40 uA for the buffer sinks
xpbuffer bfeed pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* enable inverter
* minimum pair, drives about 30 fF of switch gates
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn kick
* The 200 uA branch alone needs about 4.3 ns to charge the tail gates, against a 3 ns budget.
* The kick capacitor lifts vbn to about 0.7 V at the enable edge and the branch settles the rest.
* The kick node falls slowly through a weak nfet, so vbn is not pulled below vss when en falls,
* and en must stay low for about 50 ns before the next edge gets the whole kick.
* 8 um charges the kick capacitor within about 0.2 ns
xkickp kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 0.42/4 um, a slow pull-down
xkickn kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.51 pF against about 1.2 pF of tail and diode gates
xkickcap kick vbn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* cascode gate stack, 20 uA
* 0.97 pF holds vbc while the tail cascodes form their channels at the enable edge
xccap vbc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* replica of the tail cascode at its 10 uA/um
xcdiode vbc vbc cmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode device, 1/1.1 um sets about 0.27 V under the replica, which is the current devices' drain voltage
xctriode cmid vbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail branch, 200 uA
* The current is steered rather than switched. A pfet switch here would see only about 1 V of
* gate drive and barely conduct at ss, -40 C, and stopping the mirror would disturb pgate.
* gate at vss, keeps the mirror's drain still when en moves the current between vbn and vss
xtfeed vbn vss tfeed vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* two fingers of the tail's 10 um cascode unit
xtcascode vbn vbc tmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* two fingers of the tail's 10 um current unit at L = 0.5 um, 1/11 of the main leg
xtdiode tmid vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 4 um sinks the 200 uA and holds vbn near 40 mV while en is low
xtoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer branch, 40 uA
* gate at vss, 5 uA/um like the other pfet cascodes
xbfeed vbuf vss bfeed vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one 2 um finger of the buffer sink at L = 0.25 um, 1/15 of each sink
xbdiode vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sinks the 40 uA while en is low
xboff vbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactor gate bias, 10 uA
* two 5/1 um diodes give about 1.53 V at typical, two nfet thresholds above vss
xvupper vvar vvar vlow vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvlower vlow vlow vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.8 pF filters the stack's noise ahead of the 2 MOhm varactor feeds
xvcap vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* switch end bias
* About 6 and 7.5 kOhm put vmid at 0.55 vdd behind 3.3 kOhm. With 3.6 pF, the 0.3 pF of switch
* capacitance that a band change charges through 20 kOhm settles to 1% within about 40 ns.
xmtop vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=6
xmbottom vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=7.5
xmcap1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmcap2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
