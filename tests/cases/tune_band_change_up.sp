Tune test input: change from the low to the high band at 20 ns, vtune 1.0 V
* The tank runs at 2.333 GHz until 55 ns, at 2.51001 GHz (0.2% above the settled high band
* point) until 82 ns and at 2.7 GHz after, so only the window 50 to 60 ns after the edge
* reads 0.2%. Its amplitude dips from 0.8 to 0.5 V between 30 and 40 ns, and the phase runs
* on across each step.
btp tp 0 v = 0.9 + (time > 30n && time < 40n ? 0.25 : 0.4)*sin(2*pi*1e9*(time < 55n ? 2.333*time : (time < 82n ? 2.333*55n + 2.51001*(time - 55n) : 2.333*55n + 2.51001*27n + 2.7*(time - 82n))))
btn tn 0 v = 1.8 - v(tp)
voutp outp 0 sin(0.7 0.2 2.4e9)
boutn outn 0 v = 1.4 - v(outp)
vtune vtune 0 dc 1.0
vband band 0 pwl(0 0 19.9n 0 20.1n 1.8)
ven en 0 dc 1.8
vvar vvar 0 dc 1.55
vgp gp 0 dc 1.55
vgn gn 0 dc 1.55
vcore_gsw core_gsw 0 pwl(0 0 25n 1.88 100n 1.88)
vcore_tp core_tp 0 dc 1.5
vcore_gp core_gp 0 dc 1.6
vcore_vbc core_vbc 0 dc 1.0
vdd vdd 0 dc 1.8
iload vdd 0 dc 4m

.control
set num_threads=1
set appendwrite
tran 4p 100n 0 4p
let idd = -i(vdd)
let core_tn = 0 * time
let core_tail = 0 * time
let core_vtune = 0 * time
let core_sp = 0 * time
let core_sn = 0 * time
let core_main = 0 * time
write tune.raw time tp tn outp outn vtune band en idd gp gn vvar core_tp core_tn core_tail core_vtune core_gp core_sp core_sn core_gsw core_vbc core_main
.endc

.end
