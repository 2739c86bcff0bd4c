* RC low-pass whose log reports an aborted run that no STELA RETRY or LATE line accounts for,
* as ngspice does when it gives up on the last step of a run
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 3n
echo "tran simulation(s) aborted"
meas tran half when v(out)=0.5 rise=1
echo "STELA POINT half=$&half"
echo STELA END
.endc
.end
