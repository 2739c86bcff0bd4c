* divider whose model file is missing
.include nosuch_model.spice
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
set num_threads=1
op
echo STELA END
.endc
.end
