* Loaded CR-RC bandpass
V1 in 0 dc 0 ac 1
C1 in mid 3.3n
R1 mid 0 100k
R2 mid out 220k
C2 out 0 1n

.control
set num_threads=1
ac dec 50 1 1meg
write binary.raw v(out)
set filetype=ascii
write ascii.raw v(out)
.endc
.end
