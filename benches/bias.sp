devtank bias: tail current per band, enable edge and disabled current
.include circuits/vco_core.spice
.include circuits/bias.spice
.include circuits/buffer.spice

xcore tp tn vtune vvar band vmid vbn vbc vdd 0 vco_core
xbias vdd 0 en iref vbn vbc vbuf vvar vmid bias
xbuffer vddbuf 0 tp tn vbuf outp outn buffer

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* tank held at vdd as the inductor's centre tap holds it, so the pair carries the tail current
vtankp vdd tp 0
vtankn vdd tn 0
vbuffer vdd vddbuf 0

* enable at 5 ns, high band at 60 ns, disable at 120 ns
venable enable 0 pwl(0 0 5n 0 5.1n {vdd} 120n {vdd} 120.1n 0)
renable enable en 1k
vbandsel bandsel 0 pwl(0 0 60n 0 60.1n {vdd})
rband bandsel band 1k
vtuning tuning 0 dc 1.0
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

.option method=gear
.control
set num_threads=1
tran 5p 2u 0 50p
let itail = i(vtankp) + i(vtankn)
let ibuffer = i(vbuffer)
let isupply = -i(vsupply)

* tail current in each band
meas tran tail_low avg itail from=50n to=60n
meas tran tail_high avg itail from=110n to=120n
let tail_low_ma = tail_low * 1e3
let tail_high_ma = tail_high * 1e3

* enable edge to 90% of the low-band tail current
meas tran enable_edge when v(en)={vdd / 2} rise=1
let level = 0.9 * tail_low
meas tran tail_up when itail=$&level rise=1
let tail_on_ns = (tail_up - enable_edge) * 1e9

* tail and buffer current 1.8 us after en falls
* The tail node charges slowly through the off pair, at -40 C for several hundred ns.
meas tran off_tail avg itail from=1.9u to=2u
meas tran off_buffer avg ibuffer from=1.9u to=2u
meas tran off_supply avg isupply from=1.9u to=2u
let off_tail_ua = abs(off_tail) * 1e6
let off_buffer_ua = abs(off_buffer) * 1e6
let off_supply_ua = off_supply * 1e6

echo tail_low_ma = $&tail_low_ma
echo tail_high_ma = $&tail_high_ma
echo tail_on_ns = $&tail_on_ns
echo off_tail_ua = $&off_tail_ua
echo off_buffer_ua = $&off_buffer_ua
echo off_supply_ua = $&off_supply_ua
* whole supply current with en high and the reference pin left open
alter iref dc = 0
alter @venable[pwl] = [ 0 $&@vsupply[dc] 1 $&@vsupply[dc] ]
tran 50p 500n 400n
let isupply = -i(vsupply)
meas tran open_supply avg isupply from=400n to=500n
let open_supply_ua = open_supply * 1e6

echo open_supply_ua = $&open_supply_ua
.endc
.end
