* RC thermal noise
V1 in 0 dc 0 ac 1
R1 in out 1meg
C1 out 0 10p

.control
set num_threads=1
noise v(out) V1 dec 100 0.01 1g
write binary.raw noise1.all noise2.all
set filetype=ascii
write ascii.raw noise1.all noise2.all
.endc
.end
