Tune test input: change from the high to the low band at 20 ns, vtune 1.0 V
* The tank runs at 2.505 GHz until 55 ns, at 2.342332 GHz (0.4% above the settled low band
* point) until 82 ns and at 2.2 GHz after, so only the window 50 to 60 ns after the edge
* reads 0.4%. The phase runs on across each step, so that no cycle is cut short.
btp tp 0 v = 0.9 + 0.4*sin(2*pi*1e9*(time < 55n ? 2.505*time : (time < 82n ? 2.505*55n + 2.342332*(time - 55n) : 2.505*55n + 2.342332*27n + 2.2*(time - 82n))))
btn tn 0 v = 1.8 - v(tp)
voutp outp 0 sin(0.7 0.2 2.4e9)
boutn outn 0 v = 1.4 - v(outp)
vtune vtune 0 dc 1.0
vband band 0 pwl(0 1.8 19.9n 1.8 20.1n 0)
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
