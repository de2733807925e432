devtank nqs: tuning points with the varactor channel quasi-static or relaxed
.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enable, band and tuning through their source impedances
venable enable 0 pwl(0 {vdd} 1 {vdd})
renable enable en 1k
vbandsel bandsel 0 pwl(0 0 1 0)
rband bandsel band 1k
vtuning tuning 0 dc 0.4
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* start kick, differential into the tank
ikick xdut.tp xdut.tn pulse(0 400u 0.2n 20p 20p 200p 1)

* gate charge correction, set per tuning point from a first pass
icorrectp 0 xdut.xcore.gp pulse(0 0 0 0.1n 0.1n 0.9n 1)
icorrectn 0 xdut.xcore.gn pulse(0 0 0 0.1n 0.1n 0.9n 1)

.option method=gear
.control
set num_threads=1
let timestep = 1.25e-12
let supply = @vsupply[dc]
shell rm -f points.raw
set appendwrite

* varactor channel, 0 quasi-static, 1 non-quasi-static, -1 for a core with split varactors
* The alter must come before the first analysis, because BSIM4 adds the channel charge node
* only when the circuit is set up.
let nqs = 0
if nqs ge 0
  alter @m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[trnqsmod] = $&nqs
  alter @m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[trnqsmod] = $&nqs
end

* runs 0 to 4 are the low band, 5 to 9 the high band
compose tunes values 0.4 0.7 0.8 0.9 1.6
let run = 0
while run < 10
  let bandlevel = 0
  if run ge 5
    let bandlevel = supply
  end
  let step = run - 5 * floor(run / 5)
  let tune = tunes[step]
  alter @venable[pwl] = [ 0 $&supply 1 $&supply ]
  alter @vbandsel[pwl] = [ 0 $&bandlevel 1 $&bandlevel ]
  alter vtuning dc = $&tune
  echo "nqs: run $&run, band level $&bandlevel V, vtune $&tune V"

  * correct the gate charge from a first pass, as the tune bench does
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

  * report the channel model in force
  if nqs ge 0
    let modep = @m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[trnqsmod]
    let moden = @m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[trnqsmod]
    echo "varactor_trnqsmod = $&modep $&moden"
  end

  * measured pass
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
  write points.raw time tp tn outp outn vtune band en idd gp gn vvar
  destroy
  let run = run + 1
end
.endc
.end
