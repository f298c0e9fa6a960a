* Tone with third and fifth harmonics
V1 a 0 sin(0 0.3 1k)
V3 b a sin(0 3m 3k)
V5 out b sin(0 0.9m 5k)
R1 out 0 1meg

.control
set num_threads=1
tran 1u 5.3m 0 5u
write binary.raw v(out)
set filetype=ascii
write ascii.raw v(out)
.endc
.end
