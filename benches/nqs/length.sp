devtank nqs: varactor capacitance and channel resistance against channel length
* three varactors of 5 um fingers and 95 um2 of gate each, on gate sources of their own
vtuning t 0 dc 0.8
vgate1 g1 0 dc 1.53 ac 1
vgate2 g2 0 dc 1.53 ac 1
vgate3 g3 0 dc 1.53 ac 1
xlong t g1 t 0 sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=28.3 as=28.3 pd=206 ps=206
xhalf t g2 t 0 sky130_fd_pr__nfet_01v8 w=380 l=0.25 nf=76 ad=55.8 as=55.8 pd=407 ps=407
xshort t g3 t 0 sky130_fd_pr__nfet_01v8 w=635 l=0.15 nf=127 ad=92.8 as=92.8 pd=677 ps=677

.control
set num_threads=1

* bias points: the top of the gate swing at 0.4 V, its bottom at 1.6 V, then the mean gate
* bias at each tuning point of the study
* The swing is taken as 0.6 V at the gate, and the mean gate bias as vvar at tt (1.53 V).
compose tunes values 0.4 1.6 0.4 0.7 0.8 0.9 1.6
compose gates values 2.13 0.93 1.53 1.53 1.53 1.53 1.53
let run = 0
while run < 14
  let nqs = floor(run / 7)
  let step = run - 7 * nqs
  let tune = tunes[step]
  let gate = gates[step]
  alter vtuning dc = $&tune
  alter vgate1 dc = $&gate
  alter vgate2 dc = $&gate
  alter vgate3 dc = $&gate
  alter @m.xlong.msky130_fd_pr__nfet_01v8[acnqsmod] = $&nqs
  alter @m.xhalf.msky130_fd_pr__nfet_01v8[acnqsmod] = $&nqs
  alter @m.xshort.msky130_fd_pr__nfet_01v8[acnqsmod] = $&nqs
  ac lin 1 2.5g 2.5g

  * gate admittance of each device, as capacitance and series resistance
  let omega = 2 * pi * 2.5e9
  let z1 = -1 / i(vgate1)
  let z2 = -1 / i(vgate2)
  let z3 = -1 / i(vgate3)
  let c1 = -1 / (omega * imag(z1))
  let c2 = -1 / (omega * imag(z2))
  let c3 = -1 / (omega * imag(z3))
  let r1 = real(z1)
  let r2 = real(z2)
  let r3 = real(z3)
  let mode1 = @m.xlong.msky130_fd_pr__nfet_01v8[acnqsmod]
  echo "length_point = $&nqs $&mode1 $&tune $&gate $&c1 $&r1 $&c2 $&r2 $&c3 $&r3"
  destroy
  let run = run + 1
end
.endc
.end
