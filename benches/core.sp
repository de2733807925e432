devtank core: top of the high band at 1.6 V with the inductor, bias and buffer
.include circuits/vco_core.spice
.include circuits/inductor.spice
.include circuits/bias.spice
.include circuits/buffer.spice

xcore tp tn vtune vvar band vmid vbn vbc vdd 0 vco_core
xinductor tp tn vdd 0 inductor
xbias vdd 0 en iref vbn vbc vbuf vvar vmid bias
xbuffer vdd 0 tp tn vbuf outp outn buffer

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enabled, high band, 1.6 V through the pins' source impedances
venable enable 0 dc {vdd}
renable enable en 1k
vbandsel bandsel 0 dc {vdd}
rband bandsel band 1k
vtuning tuning 0 dc 1.6
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* start kick, differential into the tank
ikick tp tn pulse(0 400u 0.2n 20p 20p 200p 1)

* gate charge correction, set from a first pass
icorrectp 0 xcore.gp pulse(0 0 0 0.1n 0.1n 0.9n 1)
icorrectn 0 xcore.gn pulse(0 0 0 0.1n 0.1n 0.9n 1)

.option method=gear
.control
set num_threads=1
let timestep = 1.25e-12

* measure the gates' rectified offset, then start again with the opposite charge
tran 5p 25n 13n 5p
let difference = v(tp) - v(tn)
meas tran first when difference=0 rise=1 td=15n
meas tran last when difference=0 rise=20 td=15n
meas tran meanp avg v(xcore.gp) from=$&first to=$&last
meas tran meann avg v(xcore.gn) from=$&first to=$&last
meas tran meanvar avg v(vvar) from=$&first to=$&last
let correctp = (meanvar - meanp) * 8.2p / 1n
let correctn = (meanvar - meann) * 8.2p / 1n
alter @icorrectp[pulse] = [ 0 $&correctp 0 0.1n 0.1n 0.9n 1 ]
alter @icorrectn[pulse] = [ 0 $&correctn 0 0.1n 0.1n 0.9n 1 ]
destroy

* frequency over 20 whole cycles
tran $&timestep 25n 13n $&timestep
let tank = v(tp) - v(tn)
meas tran start when tank=0 rise=1 td=15n
meas tran stop when tank=0 rise=21 td=15n
meas tran peak max tank from=15n to=25n
let f_top_ghz = 20 / (stop - start) / 1e9
let tank_amp_v = peak
echo f_top_ghz = $&f_top_ghz
echo tank_amp_v = $&tank_amp_v
.endc
.end
