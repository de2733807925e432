devtank model: the whole VCO in transient at the model's tuning points
* Low band then high band at 0.4, 1.0 and 1.6 V, each from the operating point with a kick,
* measured over its last 10 ns as the tune bench does.

.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enable, band and tuning through their source impedances
venable enable 0 {vdd}
renable enable en 1k
vbandsel bandsel 0 0
rband bandsel band 1k
vtuning tuning 0 0.4
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* start kick, differential into the tank
ikick xdut.tp xdut.tn pulse(0 400u 0.2n 20p 20p 200p 1)

* gate charge correction, set per point from a first pass
icorrectp 0 xdut.xcore.gp pulse(0 0 0 0.1n 0.1n 0.9n 1)
icorrectn 0 xdut.xcore.gn pulse(0 0 0 0.1n 0.1n 0.9n 1)

.option method=gear
.control
set filetype=ascii
let timestep = 1.25e-12
let supply = @vsupply[dc]
shell rm -f transient.raw
set appendwrite

let run = 0
while run < 6
  let bandlevel = 0
  if run ge 3
    let bandlevel = supply
  end
  let tune = 0.4 + 0.6 * (run - 3 * floor(run / 3))
  alter vbandsel dc = $&bandlevel
  alter vtuning dc = $&tune

  * correct the gate charge
  * The gates float on Cc for microseconds, so a first pass measures the mean gate offset
  * from vvar over 20 cycles and the second starts with the opposite charge.
  alter @icorrectp[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  alter @icorrectn[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  tran 5p 25n 13n 5p
  let difference = v(xdut.tp) - v(xdut.tn)
  meas tran first when difference=0 rise=1 td=15n
  meas tran last when difference=0 rise=20 td=15n
  meas tran meanp avg v(xdut.xcore.gp) from=$&first to=$&last
  meas tran meann avg v(xdut.xcore.gn) from=$&first to=$&last
  meas tran meanvar avg v(xdut.vvar) from=$&first to=$&last
  let correctp = (meanvar - meanp) * 8.2p / 1n
  let correctn = (meanvar - meann) * 8.2p / 1n
  alter @icorrectp[pulse] = [ 0 $&correctp 0 0.1n 0.1n 0.9n 1 ]
  alter @icorrectn[pulse] = [ 0 $&correctn 0 0.1n 0.1n 0.9n 1 ]
  destroy
  tran $&timestep 25n 13n $&timestep

  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let vtune = v(vtune)
  let band = v(band)
  let en = v(en)
  let idd = -i(vsupply)
  let gp = v(xdut.xcore.gp)
  let gn = v(xdut.xcore.gn)
  let vvar = v(xdut.vvar)
  write transient.raw time tp tn outp outn vtune band en idd gp gn vvar
  destroy
  let run = run + 1
end
.endc
.end
