* transistor with no model, ngspice exits non-zero
V1 d 0 1
M1 d d 0 0 nomodel W=1u L=1u
.control
set num_threads=1
op
echo STELA END
.endc
.end
