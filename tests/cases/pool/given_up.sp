* RC low-pass whose log says that a run was given up after its retry
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 3n
echo "tran simulation(s) aborted"
echo "STELA RETRY reached=1e-09"
echo "tran simulation(s) aborted"
echo "STELA ABORT reached=1e-09"
echo STELA END
.endc
.end
