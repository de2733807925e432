Startup test input: output envelopes of known shape after the enable edge
* en falls at 2 ns and rises across 0.9 V at 10 ns, the enable edge. From the edge the
* differential output is env(t) sin(2 pi 2.3 GHz t) with env = c0 + c1 exp(-(t - 10 ns)/tau)
* + slope (t - 10 ns), the coefficients set per run by alter. Written as ascii.
ven en 0 pwl(0 1.8 2n 1.8 2.1n 0 9.95n 0 10.05n 1.8)
vc0 c0 0 dc 0.5
vc1 c1 0 dc -0.5
vtau tau 0 dc 8
vslope slope 0 dc 0
benv env 0 v = time < 10n ? 0 : v(c0) + v(c1)*exp(-(time - 10n)/(v(tau)*1n)) + v(slope)*(time - 10n)*1e9
boutp outp 0 v = 0.7 + 0.5*v(env)*sin(2*pi*2.3e9*time)
boutn outn 0 v = 0.7 - 0.5*v(env)*sin(2*pi*2.3e9*time)
btp tp 0 v = 0.9 + v(env)*sin(2*pi*2.3e9*time)
btn tn 0 v = 0.9 - v(env)*sin(2*pi*2.3e9*time)

.control
set num_threads=1
set filetype=ascii

* Settle to 0.5 V with tau = 8 ns, so 90% is reached 18.42 ns after the edge
tran 5p 110n 0 5p
write settled/startup.raw time en outp outn tp tn

* Stop the same run at 90 ns
tran 5p 90n 0 5p
write short/startup.raw time en outp outn tp tn

* Settle to 0.1 V
alter vc0 dc = 0.1
alter vc1 dc = -0.1
tran 5p 110n 0 5p
write dead/startup.raw time en outp outn tp tn

* Decay from 0.8 V towards 0.2 V with tau = 40 ns
alter vc0 dc = 0.2
alter vc1 dc = 0.6
alter vtau dc = 40
tran 5p 110n 0 5p
write decaying/startup.raw time en outp outn tp tn

* Rise from 0.25 V at 4 mV/ns
alter vc0 dc = 0.25
alter vc1 dc = 0
alter vslope dc = 0.004
tran 5p 110n 0 5p
write rising/startup.raw time en outp outn tp tn
.endc

.end
