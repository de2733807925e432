devtank model: pair current against tank voltage
* The tank nodes are held at vdd +/- v/2 by ideal sources, so the current into them is what
* the pair delivers with the tail and bias as built. The varactors and switch carry no DC.

xcore tp tn vtune vvar band vmid vbn vbc vdd 0 vco_core
xbias vdd 0 en iref vbn vbc vbuf vvar vmid bias

* supply, reference and pins
vsupply vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg
venable en 0 {vdd}
vbandsel band 0 {bandlevel}
vtuning vtune 0 {tune}

* tank held symmetrically about vdd
vcommon common 0 {vdd}
vtankp tp common dc 0
btankn driven 0 v = 2 * v(common) - v(tp)
vsensen tn driven dc 0

* tail step, a current drawn from the tail node alone
ipush xcore.tail 0 dc 0

.control
set filetype=ascii
dc vtankp -1.1 1.1 0.0025
let delivered = (i(vtankp) - i(vsensen)) / 2
let differential = v(tp) - v(tn)
write pair.raw differential delivered
destroy

* tail current at balance
op
let balanced = -(i(vtankp) + i(vsensen))
let up = balanced / 100
let down = -up
echo "tail_current = $&balanced"
echo "tail_step = $&up"
set up = $&up
set down = $&down
destroy

* the sweep again with 1% more and then 1% less tail current
* iref is left alone, because scaling it would move vvar and the tail together. The steps are
* four times coarser, because the cold corners need gmin stepping at every point.
shell rm -f push.raw
set appendwrite
alter ipush dc = $up
dc vtankp -1.1 1.1 0.01
let delivered = (i(vtankp) - i(vsensen)) / 2
let differential = v(tp) - v(tn)
write push.raw differential delivered
destroy
alter ipush dc = $down
dc vtankp -1.1 1.1 0.01
let delivered = (i(vtankp) - i(vsensen)) / 2
let differential = v(tp) - v(tn)
write push.raw differential delivered
.endc
.end
