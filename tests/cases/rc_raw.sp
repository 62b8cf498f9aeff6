RC step and AC response for the raw reader

V1 in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n

.control
tran 5n 5u 0 5n
ac dec 10 1k 10meg
set filetype=binary
write rc_binary.raw tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
.endc

.end
