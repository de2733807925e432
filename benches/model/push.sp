devtank model: frequency pushing of the whole VCO at every tuning point
* Every tuning point of both bands starts three runs from one operating point: a first pass
* that sets the varactor gate charge, then 1% more and 1% less tail current through the tail
* node alone, each measured over its last 10 ns as the tune bench does.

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

* tail step, zero at the operating point
* iref is left alone, because scaling it would move vvar and the tail together.
ipush xdut.xcore.tail 0 pulse(0 0 0 0.1n 0.1n 1 2)

* tail step of each band in amperes, carried as source values for the loop
vsteplow steplow 0 {steplow}
vstephigh stephigh 0 {stephigh}

* start kick, differential into the tank
ikick xdut.tp xdut.tn pulse(0 400u 0.2n 20p 20p 200p 1)

* gate charge correction, set per tuning point from a first pass
icorrectp 0 xdut.xcore.gp pulse(0 0 0 0.1n 0.1n 0.9n 1)
icorrectn 0 xdut.xcore.gn pulse(0 0 0 0.1n 0.1n 0.9n 1)

.option method=gear
.control
set filetype=ascii

* time step and window of the stepped runs
* Both runs of a point share their numerics, so their difference holds at four times the tune
* bench's step. Against 1.25 ps from 13 to 25 ns, Kpush reads under 1% smaller at tt (high band,
* 1.0 and 1.3 V) and ff_cold (high band, 1.4 V).
let timestep = 5e-12
let start = 8n
let stop = 20n

let supply = @vsupply[dc]
let steplow = @vsteplow[dc]
let stephigh = @vstephigh[dc]
shell rm -f push.raw
set appendwrite

* runs 0 to 12 are the low band, 13 to 25 the high band
let run = 0
while run < 26
  let bandlevel = 0
  let tailstep = steplow
  if run ge 13
    let bandlevel = supply
    let tailstep = stephigh
  end
  let tune = 0.4 + 0.1 * (run - 13 * floor(run / 13))
  alter vbandsel dc = $&bandlevel
  alter vtuning dc = $&tune

  * set the gate charge at the unstepped point
  * The gates float on 2.4 MOhm for 20 us and keep their charge at the offsets, so both stepped
  * runs start from this pass's operating point with the same correction. It cancels the gate
  * offset from vvar measured over 20 cycles.
  alter @ipush[pulse] = [ 0 0 0 0.1n 0.1n 1 2 ]
  alter @icorrectp[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  alter @icorrectn[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  tran $&timestep $&stop $&start $&timestep
  let difference = v(xdut.tp) - v(xdut.tn)
  meas tran first when difference=0 rise=1 td=10n
  meas tran last when difference=0 rise=20 td=10n
  meas tran meanp avg v(xdut.xcore.gp) from=$&first to=$&last
  meas tran meann avg v(xdut.xcore.gn) from=$&first to=$&last
  meas tran meanvar avg v(xdut.vvar) from=$&first to=$&last
  let correctp = (meanvar - meanp) * 8.2p / 1n
  let correctn = (meanvar - meann) * 8.2p / 1n
  alter @icorrectp[pulse] = [ 0 $&correctp 0 0.1n 0.1n 0.9n 1 ]
  alter @icorrectn[pulse] = [ 0 $&correctn 0 0.1n 0.1n 0.9n 1 ]
  destroy

  * draw the step from the tail node, then push it in
  let side = 0
  while side < 2
    let push = tailstep * (1 - 2 * side)
    alter @ipush[pulse] = [ 0 $&push 0 0.1n 0.1n 1 2 ]
    tran $&timestep $&stop $&start $&timestep

    let tp = v(xdut.tp)
    let tn = v(xdut.tn)
    let vtune = v(vtune)
    let band = v(band)
    let en = v(en)
    let idd = -i(vsupply)
    let gp = v(xdut.xcore.gp)
    let gn = v(xdut.xcore.gn)
    let vvar = v(xdut.vvar)
    write push.raw time tp tn outp outn vtune band en idd gp gn vvar
    destroy
    let side = side + 1
  end
  let run = run + 1
end
.endc
.end
