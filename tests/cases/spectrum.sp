Spectrum test input: tank sines with a known third harmonic in each band
* tp - tn = sin(w t) + 10^(h/20) sin(3 w t + 0.7), with f and h in GHz and dBc. The high band
* (2.55 GHz, -30 dBc) is written before the low band (2.30 GHz, -36 dBc).
vf f 0 dc 2.55
vh h 0 dc -30
btp tp 0 v = 0.9 + 0.5*(sin(2*pi*1e9*v(f)*time) + exp(v(h)*0.115129254649702)*sin(6*pi*1e9*v(f)*time + 0.7))
btn tn 0 v = 1.8 - v(tp)

.control
set num_threads=1
set appendwrite
tran 1p 14n 2n 1p
write spectrum.raw time tp tn
alter vf dc = 2.30
alter vh dc = -36
tran 1p 14n 2n 1p
write spectrum.raw time tp tn
.endc

.end
