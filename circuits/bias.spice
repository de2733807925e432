* devtank bias mirror

.subckt bias vdd vss en iref vbn vbc vbuf vvar vmid

* reference
* 4/4 um at 20 uA puts iref near 0.96 V. The long channel cuts the pair's flicker and thermal
* noise, which reaches the tail through the cascode gate stack as well as through the filter.
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same size as the reference, so 20 uA reaches the pfet diode
xcopy pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet mirror
* Fingers of 10 um at L = 0.5 um carry 10 uA each (1 uA/um). The pfet threshold is near 1.0 V,
* so the density is kept low to leave the diode some drain room at 1.71 V.
* two fingers, 20 uA
xpdiode pdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* gate at vss and 5 uA/um like the output cascodes, so the diode sees the outputs' drain voltage
xpdcascode pgate vss pdrain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two fingers, 20 uA into the cascode gate stack
xpcascode vstack pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* one finger, 10 uA into the varactor gate stack
xpvaractor vvar pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* twenty fingers, the 200 uA tail branch (10 times iref)
* Its drain goes straight to the tail diode, because vraw sits near 1.1 V and a pfet cascode
* there would leave this device 1.5% short of its current.
xptail vraw pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* four fingers, 40 uA for the buffer sinks
xpbuffer bfeed pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* enable inverter
* 8/4 um drives the compensation capacitor and the switch gates within about 0.1 ns
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate stack, 20 uA
* replica of the tail cascode at its 10 uA/um
xcdiode vstack vstack cmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode device, 1/4 um sets about 0.6 V under the replica (0.5 V at -40 C), which keeps the
* degenerated current devices 0.09 V or more past saturation
xctriode cmid vstack vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate filter
* The stack's 0.6 V moves with the mirror's current noise, and through the cascodes that noise
* reached the tail at 5 to 8 pA/rtHz. 100 kOhm against 15.5 pF (100 kHz) cuts it under 1 pA/rtHz.
xcfilter vstack vcasc vss sky130_fd_pr__res_high_po w=0.35 l=108
* 2000 um2 of nfet gate, 15.5 pF, also holds vcasc within about 40 mV while the tail cascodes
* take their 0.7 pC at the enable edge
xcres vss vcasc vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* cascode gate switch
* en turns the tail on and off at its cascode gates. vbn stays biased and filtered while en is
* low, because the filter cannot be charged within the 3 ns enable or drained within 1.8 us.
* 10 um nfet and 20 um pfet charge the cascode gates from vcasc in about 0.2 ns
xcpassn vbc en vcasc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcpassp vbc enb vcasc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 4 um holds the cascode gates at vss while en is low
xcoff vbc enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail branch, 200 uA
* two fingers of the tail's 10 um cascode unit
xtcascode vraw vcasc tmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* three fingers of the tail's current unit and one of its 990 Ohm units, 1/11 of the main leg
xtdiode tmid vraw tsource vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xtdegen tsource vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* vbn filter
* 800 kOhm against 41 pF with the tail gates, a pole near 4.9 kHz. At 1 MHz it leaves about
* 3 pA/rtHz of resistor noise in the tail and takes the mirror's noise down about 200 times.
xfilter vraw vbn vss sky130_fd_pr__res_high_po w=0.35 l=800
* 4800 um2 of nfet gate, 36 pF inverted at vbn
xfcap vss vbn vss vss sky130_fd_pr__nfet_01v8 w=480 l=10 nf=24 ad=139.2 as=139.2 pd=973.92 ps=973.92
* filter bypass while en is low
* The filter alone would take about 200 us to settle after the reference appears, so a
* transmission gate shorts it while en is low. The pfet passes vbn's 1.14 V at ss_cold, which
* the nfet alone cannot.
xfbypass vraw enb vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfbypassp vraw en vbn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable charge compensation, 0.65 pF
* The tail's current devices give up about 1.4 pC of channel charge when their cascodes turn
* on (triode to saturation, with the sources rising by 0.2 V), which would lift vbn by 32 mV
* and the tail current by 7% for tens of microseconds. enb falls at the same edge and takes the
* charge back, so vbn moves by 5 mV at most at any corner.
xcomp vbn enb sky130_fd_pr__cap_mim_m3_1 w=18 l=18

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
