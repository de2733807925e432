devtank model: device noise at the operating point
* Noise at the tank near the carrier, referred to a differential current into the tank, and
* the varactor gates' mean against vtune at the offsets, which modulates the frequency. The
* pin source resistors and the reference belong to the synthesizer and are made noiseless.

.include circuits/devtank_vco.spice

xdut vdd 0 en band vtune iref outp outn devtank_vco

* supply, reference and pins through noiseless source impedances
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg noisy=0
venable enable 0 {vdd}
renable enable en 1k noisy=0
vbandsel bandsel 0 0
rband bandsel band 1k noisy=0
vtuning tuning 0 0.4
rtune tuning vtune 1k noisy=0

* divider input
cloadp outp 0 150f
cloadn outn 0 150f

* differential probe and the gates' mean against vtune
iprobe xdut.tn xdut.tp dc 0 ac 1
bgate gate 0 v = (v(xdut.xcore.gp) + v(xdut.xcore.gn)) / 2 - v(vtune)

* KLU gives wrong .noise results
.option sparse

.control
set filetype=ascii
let supply = @vsupply[dc]
shell rm -f carrier.raw offset.raw
set appendwrite

let run = 0
while run < 26
  let bandlevel = 0
  if run ge 13
    let bandlevel = supply
  end
  let tune = 0.4 + 0.1 * (run - 13 * floor(run / 13))
  alter vbandsel dc = $&bandlevel
  alter vtuning dc = $&tune
  noise v(xdut.tp, xdut.tn) iprobe lin 121 1.8g 3.0g
  setplot previous
  write carrier.raw inoise_spectrum
  noise v(gate) iprobe dec 10 1k 100meg
  setplot previous
  write offset.raw onoise_spectrum
  let run = run + 1
end
.endc
.end
