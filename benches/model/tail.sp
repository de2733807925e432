devtank model: tail current noise at the operating point
* The pair, tail and bias as built, both tank nodes held at vdd through one sense source.
* At the offsets the current it carries is the tail current, whose noise moves the amplitude
* and, through the varactors, the frequency. The reference's source resistor belongs to the
* synthesizer and is made noiseless.

xcore top top vtune vvar band vmid vbn vbc vdd 0 vco_core
xbias vdd 0 en iref vbn vbc vbuf vvar vmid bias

* supply, reference and pins
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg noisy=0
venable en 0 {vdd}
vbandsel band 0 0
vtuning vtune 0 1.0

* tank nodes through the sense source, its current as a voltage of 1 V/A
vsense vdd top dc 0
hsense sense 0 vsense 1

* input reference, a current into the tail node
iinput xcore.tail 0 dc 0 ac 1

* KLU gives wrong .noise results
.option sparse

.control
set filetype=ascii
let supply = @vsupply[dc]
shell rm -f tail.raw
set appendwrite

* low band then high band, each device's part at every offset
let run = 0
while run < 2
  let bandlevel = supply * run
  alter vbandsel dc = $&bandlevel
  noise v(sense) iinput dec 10 1k 100meg 1
  setplot previous
  write tail.raw all
  let run = run + 1
end
.endc
.end
