devtank spectrum: tank harmonics in both bands at 1.0 V
.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enabled, band set per run, 1.0 V tuning
venable enable 0 dc {vdd}
renable enable en 1k
vbandsel bandsel 0 dc 0
rband bandsel band 1k
vtuning tuning 0 dc 1.0
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* start kick, differential into the tank
ikick xdut.tp xdut.tn pulse(0 400u 0.2n 20p 20p 200p 1)

.option method=gear
.control
set num_threads=1
let supply = @vsupply[dc]
shell rm -f spectrum.raw
set appendwrite

* low band, then high band; a fine step keeps the third harmonic's error small
let run = 0
while run < 2
  let bandlevel = run * supply
  alter vbandsel dc = $&bandlevel
  tran 1p 25n 13n 1p
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  write spectrum.raw time tp tn
  destroy
  let run = run + 1
end
.endc
.end
