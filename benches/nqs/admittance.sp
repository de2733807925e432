devtank nqs: small-signal tank admittance with the varactor channel quasi-static or relaxed
.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply and reference, 20 uA from a source of 10 MOhm
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg

* enable, band and tuning through their source impedances
venable enable 0 dc {vdd}
renable enable en 1k
vbandsel bandsel 0 dc 0
rband bandsel band 1k
vtuning tuning 0 dc 0.4
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* differential probe current into the tank
iprobe xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
let supply = @vsupply[dc]
shell rm -f admittance.raw
set appendwrite

* runs 0 to 9 are quasi-static, 10 to 19 non-quasi-static, each the low band then the high band
compose tunes values 0.4 0.7 0.8 0.9 1.6
let run = 0
while run < 20
  let nqs = floor(run / 10)
  let rest = run - 10 * nqs
  let bandlevel = 0
  if rest ge 5
    let bandlevel = supply
  end
  let step = rest - 5 * floor(rest / 5)
  let tune = tunes[step]
  alter vbandsel dc = $&bandlevel
  alter vtuning dc = $&tune
  alter @m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[acnqsmod] = $&nqs
  alter @m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[acnqsmod] = $&nqs
  echo "nqs: run $&run, acnqsmod $&nqs, band level $&bandlevel V, vtune $&tune V"

  ac lin 41 2.0g 3.0g
  let modep = @m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[acnqsmod]
  let moden = @m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[acnqsmod]
  echo "varactor_acnqsmod = $&modep $&moden"
  let z = v(xdut.tp) - v(xdut.tn)
  write admittance.raw frequency z
  destroy
  let run = run + 1
end
.endc
.end
