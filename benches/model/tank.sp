devtank model: tank admittance at the operating point
* A differential AC current into the tank nodes of the whole VCO, at each tuning point in
* each band. Its real part is the tank loss less the pair's small-signal conductance.

.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply, reference and pins through their source impedances
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg
venable enable 0 {vdd}
renable enable en 1k
vbandsel bandsel 0 0
rband bandsel band 1k
vtuning tuning 0 0.4
rtune tuning vtune 1k

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* differential probe
iprobe xdut.tn xdut.tp dc 0 ac 1

.control
set filetype=ascii
let supply = @vsupply[dc]

* varactor gate bias
op
let vvar = v(xdut.vvar)
echo "vvar = $&vvar"
destroy

shell rm -f tank.raw
set appendwrite

* low band then high band, 0.4 to 1.6 V in 0.1 V steps
let run = 0
while run < 26
  let bandlevel = 0
  if run ge 13
    let bandlevel = supply
  end
  let tune = 0.4 + 0.1 * (run - 13 * floor(run / 13))
  alter vbandsel dc = $&bandlevel
  alter vtuning dc = $&tune
  ac lin 221 1.8g 3.0g
  let z = v(xdut.tp) - v(xdut.tn)
  write tank.raw z
  destroy
  let run = run + 1
end
.endc
.end
