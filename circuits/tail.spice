* devtank tail source

.subckt tail tail main main_source extra extra_source gate band select vbn vbc vss

* main leg, 2.2 mA
* 33 fingers of 10 um at L = 1.5 um, 11 times the bias diode. The gate area and the degeneration
* cut the leg's own flicker noise at 1 MHz from about 76 pA/rtHz to 16 at most.
xmain_current main vbn main_source vss sky130_fd_pr__nfet_01v8 w=330 l=1.5 nf=33 ad=95.7 as=95.7 pd=679.14 ps=679.14
* one 990 Ohm unit for every three fingers, 90 Ohm in all
* The 0.2 V across them divides every noise term that reaches the gate by about 2.3.
xmain_degen1 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen2 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen3 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen4 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen5 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen6 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen7 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen8 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen9 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen10 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xmain_degen11 main_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
* 10 um fingers at L = 0.15 um and 10 uA/um, like the bias replica
xmain_cascode tail vbc main vss sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=22 ad=63.8 as=63.8 pd=452.76 ps=452.76

* low-band leg, 0.4 mA
* 6 fingers and two resistor units of the main leg, so the ratio tracks
xextra_current extra vbn extra_source vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xextra_degen1 extra_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xextra_degen2 extra_source vss vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xextra_cascode tail gate extra vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* low-band switch
* The extra cascode's gate follows vbc, which the bias switches with en, through a transmission
* gate that is on in the low band alone (select is the band switch's gate, high in the low band).
* 1 um nfet passes vbc's low level, so the leg is off while en is low
xselect vbc select gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um pfet passes vbc's high level within the 3 ns enable; its body on vbc leaves no body effect
xselectp gate band vbc vbc sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um holds the gate at vss in the high band
xband gate band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tail
