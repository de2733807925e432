Tune test input: 26 tuning points of known frequency and amplitude
* Each point sets the sines and levels below by alter and runs 14 ns, keeping the last 12 ns.
* The high band is written first, from 1.6 V down, to show that order does not matter.

vtp tp 0 sin(0.9 0.4 2.4e9)
btn tn 0 v = 1.8 - v(tp)
voutp outp 0 sin(0.7 0.2 2.4e9 0 0 90)
boutn outn 0 v = 1.4 - v(outp)
vtune vtune 0 sin(0.4 0 4.8e9)
vband band 0 dc 0
ven en 0 dc 1.8
vvar vvar 0 dc 1.55
vgp gp 0 dc 1.551
vgn gn 0 dc 1.549
vcore_tp core_tp 0 dc 1.7
vcore_gp core_gp 0 dc 1.65
vcore_gsw core_gsw 0 dc 1.75
vcore_vbc core_vbc 0 dc 1.1
vdd vdd 0 dc 1.8
iload vdd 0 dc 4m

.control
set num_threads=1
set appendwrite

* Point table: tuning voltage (V), band, frequency (GHz), tank and output amplitude (V peak
* differential), supply current (mA), gate offsets above (gp) and below (gn) vvar (mV) and
* the pair's stress (V), and the vtune ripple peak to peak (mV). compose reads "-1 -1" as one sum, so the gn offsets are given as magnitudes.
compose vtunes values 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4
+ 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
compose bands values 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose freqs values 2.648 2.655 2.619 2.590 2.562 2.534 2.505 2.474 2.436 2.400 2.365 2.331 2.352
+ 2.205 2.198 2.226 2.253 2.281 2.307 2.333 2.357 2.380 2.401 2.355 2.378 2.392
compose amps values 0.68 0.71 0.74 0.77 0.79 0.81 0.62 0.88 0.90 0.85 0.80 0.75 0.70
+ 0.90 0.95 1.00 1.10 1.20 1.15 1.05 0.98 0.92 0.85 0.80 0.75 0.72
compose outs values 0.43 0.42 0.41 0.40 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31
+ 0.40 0.41 0.42 0.43 0.44 0.45 0.46 0.26 0.47 0.48 0.49 0.50 0.51
compose idds values 4.20 4.15 4.10 4.05 4.00 3.95 3.90 3.85 4.93 3.75 3.70 3.65 3.60
+ 4.00 4.05 4.10 4.15 4.20 4.25 4.30 4.35 4.40 4.45 4.50 4.55 4.60
compose gpoffs values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 5 1 1 1 1 1 1 1 1 1 1
compose gnlows values 1 1 1 1 7.5 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose ripples values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 6 0 0
compose stresses values 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.82
+ 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70 1.70

* Run every point
let k = 0
while k < 26
  let vt = vtunes[k]
  let bandv = 1.8 * bands[k]
  let f = 1e9 * freqs[k]
  let a = 0.5 * amps[k]
  let o = 0.5 * outs[k]
  let iset = 1e-3 * idds[k]
  let gpv = 1.55 + 1e-3 * gpoffs[k]
  let gnv = 1.55 - 1e-3 * gnlows[k]
  let st = stresses[k]
  let ripple = 0.5e-3 * ripples[k]
  alter @vtune[sin] = [ $&vt $&ripple 4.8e9 ]
  alter vband dc = $&bandv
  alter @vtp[sin] = [ 0.9 $&a $&f ]
  alter @voutp[sin] = [ 0.7 $&o $&f 0 0 90 ]
  alter iload dc = $&iset
  alter vgp dc = $&gpv
  alter vgn dc = $&gnv
  alter vcore_tp dc = $&st
  tran 4p 14n 2n 4p
  let idd = -i(vdd)
  let core_tn = 0 * time
  let core_tail = 0 * time
  let core_vtune = 0 * time
  let core_sp = 0 * time
  let core_sn = 0 * time
  let core_main = 0 * time
  write tune.raw time tp tn outp outn vtune band en idd gp gn vvar core_tp core_tn core_tail core_vtune core_gp core_sp core_sn core_gsw core_vbc core_main
  let k = k + 1
end
.endc

.end
