devtank tune: tuning points in both bands, enable edge and band change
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

* time step of the measured pass
* Gear at 5 ps reads these frequencies about 0.15% slow. Halving the chosen step moves no band
* figure by more than 1 MHz.
let timestep = 1.25e-12
let supply = @vsupply[dc]
shell rm -f tune.raw
set appendwrite

* runs 0 to 25 are tuning points, 26 the enable edge, 27 and 28 the band changes
let run = 0
while run < 29
  let bandlevel = 0
  if run ge 13
    let bandlevel = supply
  end
  let step = run - 13 * floor(run / 13)
  let tune = 0.4 + 0.1 * step
  alter @venable[pwl] = [ 0 $&supply 1 $&supply ]
  alter @vbandsel[pwl] = [ 0 $&bandlevel 1 $&bandlevel ]
  let start = 13n
  let stop = 25n

  * enable edge, high band at 0.4 V, the highest stress
  if run eq 26
    let tune = 0.4
    alter @vbandsel[pwl] = [ 0 $&supply 1 $&supply ]
    alter @venable[pwl] = [ 0 0 2n 0 2.1n $&supply 1 $&supply ]
    let start = 0
    let stop = 40n
  end

  * band change, low to high at 10 ns, 1.0 V
  if run eq 27
    let tune = 1.0
    alter @vbandsel[pwl] = [ 0 0 10n 0 10.1n $&supply 1 $&supply ]
    let start = 0
    let stop = 72n
  end

  * band change, high to low at 10 ns, 1.0 V
  if run eq 28
    let tune = 1.0
    alter @vbandsel[pwl] = [ 0 $&supply 10n $&supply 10.1n 0 1 0 ]
    let start = 0
    let stop = 72n
  end

  alter vtuning dc = $&tune

  * correct the gate charge of a tuning point
  * The gates float on Cc for microseconds, so in 25 ns their mean settles away from vvar by
  * the varactor's rectification. A first pass measures that offset over 20 whole cycles,
  * and the second starts with the opposite charge (about 8.2 pF of gate capacitance).
  alter @icorrectp[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  alter @icorrectn[pulse] = [ 0 0 0 0.1n 0.1n 0.9n 1 ]
  if run lt 26
    tran 5p $&stop $&start 5p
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
  end
  tran $&timestep $&stop $&start $&timestep

  * tank, pins and supply
  let tp = v(xdut.tp)
  let tn = v(xdut.tn)
  let vtune = v(vtune)
  let band = v(band)
  let en = v(en)
  let idd = -i(vsupply)
  let gp = v(xdut.xcore.gp)
  let gn = v(xdut.xcore.gn)
  let vvar = v(xdut.vvar)

  * core nets, every terminal of a core device but vss
  * The post takes each device's gate-source, gate-drain and drain-source voltage from these.
  let core_tp = v(xdut.tp)
  let core_tn = v(xdut.tn)
  let core_vtune = v(vtune)
  let core_band = v(band)
  let core_vmid = v(xdut.vmid)
  let core_vbn = v(xdut.vbn)
  let core_vbc = v(xdut.vbc)
  let core_vdd = v(vdd)
  let core_gp = v(xdut.xcore.gp)
  let core_gn = v(xdut.xcore.gn)
  let core_tail = v(xdut.xcore.tail)
  let core_sp = v(xdut.xcore.sp)
  let core_sn = v(xdut.xcore.sn)
  let core_gsw = v(xdut.xcore.gsw)
  let core_feed = v(xdut.xcore.feed)
  let core_main = v(xdut.xcore.main)
  let core_extra = v(xdut.xcore.extra)
  let core_extra_gate = v(xdut.xcore.extra_gate)
  let core_main_source = v(xdut.xcore.main_source)
  let core_extra_source = v(xdut.xcore.extra_source)

  write tune.raw time tp tn outp outn vtune band en idd gp gn vvar core_tp core_tn core_vtune core_band core_vmid core_vbn core_vbc core_vdd core_gp core_gn core_tail core_sp core_sn core_gsw core_feed core_main core_extra core_extra_gate core_main_source core_extra_source
  destroy
  let run = run + 1
end
.endc
.end
