Band search test input: a made-up run with known counts and window frequencies
* The clock and the two starts sit on the edges of the whole-circuit run (starts taken at edges
* 4 and 142). The output runs at 231 MHz until the band rises at edge 72 and at 262 MHz after,
* so the low window (edges 6 to 70) holds 462 cycles and the high window (edges 74 to 138) 524.
* The counts read 14 and 17, which lie 0.4375 below and 0.625 above those over 32.
.param vdd=1.8 period=31.25n edge=100p
.param low_count=14 high_count=17 select_band=1 done_level=1 error_level=0
vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vstart start 0 pwl(0 0 {3.5*period} 0 {3.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {141.5*period} 0 {141.5*period+edge} {vdd} {142.5*period} {vdd} {142.5*period+edge} 0)
boutp outp 0 v = 1.0 + 0.2*sin(2*pi*(time < 72*31.25n ? 231e6 : 262e6)*time)
boutn outn 0 v = 1.0 - 0.2*sin(2*pi*(time < 72*31.25n ? 231e6 : 262e6)*time)

* outputs of the search, set per case
vband band 0 pwl(0 0 {72*period} 0 {72*period+edge} {vdd} {141*period} {vdd} {141*period+edge} 0
+ {143*period} 0 {143*period+edge} {select_band*vdd})
vdone done 0 pwl(0 0 {141*period} 0 {141*period+edge} {done_level*vdd} {142*period} {done_level*vdd}
+ {142*period+edge} 0 {143*period} 0 {143*period+edge} {done_level*vdd} {144*period} {done_level*vdd}
+ {144*period+edge} 0)
verror search_error 0 pwl(0 0 {143*period} 0 {143*period+edge} {error_level*vdd})
vlow count_low 0 pwl(0 0 {72*period} 0 {72*period+edge} {low_count})
vhigh count_high 0 pwl(0 0 {141*period} 0 {141*period+edge} {high_count})

.control
set num_threads=1
tran 50p 4.53u 0 50p
write cosim.raw outp outn clock start band done search_error count_low count_high
.endc

.end
