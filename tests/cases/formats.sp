Reader test input: one RC run written as binary and ascii, real and complex
* The corner frequency is 1 MHz, so v(out) is 0.7071 at -45 degrees there.
v1 in 0 dc 0 ac 1 sin(0 1 1meg)
r1 in out 1k
c1 out 0 159.1549p

.control
set num_threads=1
tran 10n 3u 0 10n
write tran_binary.raw time in out
ac lin 3 0.5meg 1.5meg
write ac_binary.raw frequency out
set filetype=ascii
write ac_ascii.raw frequency out
setplot tran1
write tran_ascii.raw time in out
.endc

.end
