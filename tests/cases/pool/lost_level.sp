* RC low-pass whose level is read after the end of the run, as an aborted transient leaves it
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 3n
let level = -1
meas tran level find v(out) at=5n
if level < -0.5
  echo "STELA ABORT point=0"
end
echo STELA END
.endc
.end
