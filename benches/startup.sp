devtank startup: enable edge to buffered output, low band at 0.4 V
.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enable rises at 5 ns with a 100 ps edge; low band; 0.4 V tuning
venable enable 0 pwl(0 0 5n 0 5.1n {vdd})
renable enable en 1k
vbandsel bandsel 0 dc 0
rband bandsel band 1k
vtuning tuning 0 dc 0.4
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* noise stand-in: 1 uA for 100 ps, differential, at the enable edge
ikick xdut.tp xdut.tn pulse(0 1u 5n 10p 10p 100p 1)

.option method=gear
.control
set num_threads=1
shell rm -f startup.raw
tran 5p 100n 0 5p
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let en = v(en)
write startup.raw time en outp outn tp tn
.endc
.end
