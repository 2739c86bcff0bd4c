* measure on a node that does not exist
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 3n
meas tran half when v(nosuch)=0.5 rise=1
echo STELA END
.endc
.end
