devtank cosim: band search in Icarus around the whole VCO, one measuring search and one selection
.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enabled, band from the search, vtune held at the search voltage
venable enable 0 dc {vdd}
renable enable en 1k
rband bandsel band 1k
vtuning tuning 0 dc 1.0
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* start kick, differential into the tank
ikick xdut.tp xdut.tn pulse(0 400u 0.2n 20p 20p 200p 1)

* divide by 32 behind the buffer
* The edge is taken from outp - outn, because the buffered common mode moves from 0.78 to
* 1.29 V over the corners.
aedge [%vd(outp outn)] [vco] edge_bridge
.model edge_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
adivide vco fdiv prescaler
.model prescaler d_fdiv div_factor=32 high_cycles=16 rise_delay=10p fall_delay=10p

* reference clock, 32 MHz
.param period=31.25n edge=100p
vclock clock 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})

* reset, released at 1.5 cycles once the VCO runs
vreset reset 0 pwl(0 0 {1.5*period} 0 {1.5*period+edge} {vdd})

* requests, changed on falling clock edges
* The measuring start is taken at clock edge 4 and its done comes 137 cycles later, at edge 141.
* The selection's start is then taken at edge 142 and its done comes at edge 143.
vstart start 0 pwl(0 0 {3.5*period} 0 {3.5*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {141.5*period} 0 {141.5*period+edge} {vdd} {142.5*period} {vdd} {142.5*period+edge} 0)
vmeasure measure 0 pwl(0 {vdd} {141.5*period} {vdd} {141.5*period+edge} 0)

* targets, 141 (2.26 GHz) for the measuring search and 165 (2.64 GHz) for the selection
* 141 is 000010001101 and 165 is 000010100101, so only bits 5 and 3 have sources of their own.
vhigh logic_high 0 dc {vdd}
vbit5 bit5 0 pwl(0 0 {141.5*period} 0 {141.5*period+edge} {vdd})
vbit3 bit3 0 pwl(0 {vdd} {141.5*period} {vdd} {141.5*period+edge} 0)

* stimulus into the digital domain
ainputs [clock reset start measure 0 0 0 0 logic_high 0 bit5 0 bit3 logic_high 0 logic_high]
+ [clk rst_n start_bit measure_bit target11 target10 target9 target8 target7 target6 target5 target4
+ target3 target2 target1 target0] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* band search, W = 64 and a 4-cycle settle
* Vector ports take their nodes highest bit first: inputs = {clk, rst_n, fdiv, start, measure,
* target} and outputs = {band, busy, done, error, count_low, count_high}.
asearch [clk rst_n fdiv start_bit measure_bit target11 target10 target9 target8 target7 target6
+ target5 target4 target3 target2 target1 target0]
+ [band_bit busy_bit done_bit error_bit low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0] band_search
.model band_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/band_search_cosim.vvp"] delay=100p

* outputs back to the analog side, band through its 1 kOhm source
aoutputs [band_bit done_bit error_bit low11 low10 low9 low8 low7 low6 low5 low4 low3 low2 low1 low0
+ high11 high10 high9 high8 high7 high6 high5 high4 high3 high2 high1 high0]
+ [bandsel done search_error count_low11 count_low10 count_low9 count_low8 count_low7 count_low6
+ count_low5 count_low4 count_low3 count_low2 count_low1 count_low0 count_high11 count_high10
+ count_high9 count_high8 count_high7 count_high6 count_high5 count_high4 count_high3 count_high2
+ count_high1 count_high0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* counts as one node each
* Summing the bits here keeps two vectors in the raw file in place of 24.
bcountlow count_low 0 v = (2048*v(count_low11) + 1024*v(count_low10) + 512*v(count_low9) +
+ 256*v(count_low8) + 128*v(count_low7) + 64*v(count_low6) + 32*v(count_low5) + 16*v(count_low4) +
+ 8*v(count_low3) + 4*v(count_low2) + 2*v(count_low1) + v(count_low0)) / {vdd}
bcounthigh count_high 0 v = (2048*v(count_high11) + 1024*v(count_high10) + 512*v(count_high9) +
+ 256*v(count_high8) + 128*v(count_high7) + 64*v(count_high6) + 32*v(count_high5) +
+ 16*v(count_high4) + 8*v(count_high3) + 4*v(count_high2) + 2*v(count_high1) + v(count_high0)) / {vdd}

* Save only what the post reads, because the run holds about a million time points.
.save v(outp) v(outn) v(clock) v(start) v(band) v(done) v(search_error) v(count_low) v(count_high)

.option method=gear
.control
set num_threads=1
tran 5p 4.53u 0 5p
write cosim.raw outp outn clock start band done search_error count_low count_high
.endc
.end
