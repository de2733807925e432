Tune test input: enable edge in the high band with a band switch stress peak of 1.93 V
vtp tp 0 sin(0.9 0.45 2.37e9)
btn tn 0 v = 1.8 - v(tp)
voutp outp 0 sin(0.7 0.2 2.37e9)
boutn outn 0 v = 1.4 - v(outp)
vtune vtune 0 dc 0.4
vband band 0 dc 1.8
ven en 0 pwl(0 0 2n 0 2.1n 1.8)
vvar vvar 0 dc 1.55
vgp gp 0 dc 1.55
vgn gn 0 dc 1.55
vcore_gsw core_gsw 0 pwl(0 0 2n 0 12n 1.93 30n 1.93)
vcore_tp core_tp 0 dc 1.5
vcore_gp core_gp 0 dc 1.6
vcore_vbc core_vbc 0 dc 1.0
vdd vdd 0 dc 1.8
iload vdd 0 dc 4m

.control
set num_threads=1
set appendwrite
tran 4p 30n 0 4p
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
