* stela sky130_fd_sc_hd__dfxtp_1 stored states for leakage extracted tt
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../extracted/netlists/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25

vvdd vdd 0 1.8

* state 0: store 0 with one clock edge, then move the data pin with the flop closed
vclk0 clk0 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 0.0)
vdat0 dat0 0 pwl(0 0.0 1.6n 0.0 1.61n 0.0)
x0 clk0 dat0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1

* state 1: store 0 with one clock edge, then move the data pin with the flop closed
vclk1 clk1 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 0.0)
vdat1 dat1 0 pwl(0 0.0 1.6n 0.0 1.61n 1.8)
x1 clk1 dat1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1

* state 2: store 1 with one clock edge, then move the data pin with the flop closed
vclk2 clk2 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 0.0)
vdat2 dat2 0 pwl(0 1.8 1.6n 1.8 1.61n 0.0)
x2 clk2 dat2 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

* state 3: store 1 with one clock edge, then move the data pin with the flop closed
vclk3 clk3 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 0.0)
vdat3 dat3 0 pwl(0 1.8 1.6n 1.8 1.61n 1.8)
x3 clk3 dat3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1

* state 4: store 0 with one clock edge, then move the data pin with the flop closed
vclk4 clk4 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 1.8)
vdat4 dat4 0 pwl(0 0.0 1.6n 0.0 1.61n 0.0)
x4 clk4 dat4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1

* state 5: store 0 with one clock edge, then move the data pin with the flop closed
vclk5 clk5 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 1.8)
vdat5 dat5 0 pwl(0 0.0 1.6n 0.0 1.61n 1.8)
x5 clk5 dat5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_1

* state 6: store 1 with one clock edge, then move the data pin with the flop closed
vclk6 clk6 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 1.8)
vdat6 dat6 0 pwl(0 1.8 1.6n 1.8 1.61n 0.0)
x6 clk6 dat6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_1

* state 7: store 1 with one clock edge, then move the data pin with the flop closed
vclk7 clk7 0 pwl(0 0 0.1n 0 0.11n 1.8 1.1n 1.8 1.11n 1.8)
vdat7 dat7 0 pwl(0 1.8 1.6n 1.8 1.61n 1.8)
x7 clk7 dat7 0 0 vdd vdd q7 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
option reltol=1e-3
tran 1p 6n 0 10p

meas tran n0_0 find v(x0.a_1059_315) at=6n
meas tran n0_1 find v(x0.a_891_413) at=6n
meas tran n0_2 find v(x0.a_193_47) at=6n
meas tran n0_3 find v(x0.a_634_159) at=6n
meas tran n0_4 find v(x0.a_561_413) at=6n
meas tran n0_5 find v(x0.a_27_47) at=6n
meas tran n0_6 find v(x0.a_466_413) at=6n
meas tran n0_7 find v(x0.a_381_47) at=6n
meas tran n0_8 find v(x0.a_592_47) at=6n
meas tran n0_9 find v(x0.a_975_413) at=6n
meas tran n0_10 find v(x0.a_1017_47) at=6n
meas tran n0_q find v(q0) at=6n
echo "STELA STATE state=0 q=$&n0_q"
echo "STELA NODE state=0 node=a_1059_315 volts=$&n0_0"
echo "STELA NODE state=0 node=a_891_413 volts=$&n0_1"
echo "STELA NODE state=0 node=a_193_47 volts=$&n0_2"
echo "STELA NODE state=0 node=a_634_159 volts=$&n0_3"
echo "STELA NODE state=0 node=a_561_413 volts=$&n0_4"
echo "STELA NODE state=0 node=a_27_47 volts=$&n0_5"
echo "STELA NODE state=0 node=a_466_413 volts=$&n0_6"
echo "STELA NODE state=0 node=a_381_47 volts=$&n0_7"
echo "STELA NODE state=0 node=a_592_47 volts=$&n0_8"
echo "STELA NODE state=0 node=a_975_413 volts=$&n0_9"
echo "STELA NODE state=0 node=a_1017_47 volts=$&n0_10"

meas tran n1_0 find v(x1.a_1059_315) at=6n
meas tran n1_1 find v(x1.a_891_413) at=6n
meas tran n1_2 find v(x1.a_193_47) at=6n
meas tran n1_3 find v(x1.a_634_159) at=6n
meas tran n1_4 find v(x1.a_561_413) at=6n
meas tran n1_5 find v(x1.a_27_47) at=6n
meas tran n1_6 find v(x1.a_466_413) at=6n
meas tran n1_7 find v(x1.a_381_47) at=6n
meas tran n1_8 find v(x1.a_592_47) at=6n
meas tran n1_9 find v(x1.a_975_413) at=6n
meas tran n1_10 find v(x1.a_1017_47) at=6n
meas tran n1_q find v(q1) at=6n
echo "STELA STATE state=1 q=$&n1_q"
echo "STELA NODE state=1 node=a_1059_315 volts=$&n1_0"
echo "STELA NODE state=1 node=a_891_413 volts=$&n1_1"
echo "STELA NODE state=1 node=a_193_47 volts=$&n1_2"
echo "STELA NODE state=1 node=a_634_159 volts=$&n1_3"
echo "STELA NODE state=1 node=a_561_413 volts=$&n1_4"
echo "STELA NODE state=1 node=a_27_47 volts=$&n1_5"
echo "STELA NODE state=1 node=a_466_413 volts=$&n1_6"
echo "STELA NODE state=1 node=a_381_47 volts=$&n1_7"
echo "STELA NODE state=1 node=a_592_47 volts=$&n1_8"
echo "STELA NODE state=1 node=a_975_413 volts=$&n1_9"
echo "STELA NODE state=1 node=a_1017_47 volts=$&n1_10"

meas tran n2_0 find v(x2.a_1059_315) at=6n
meas tran n2_1 find v(x2.a_891_413) at=6n
meas tran n2_2 find v(x2.a_193_47) at=6n
meas tran n2_3 find v(x2.a_634_159) at=6n
meas tran n2_4 find v(x2.a_561_413) at=6n
meas tran n2_5 find v(x2.a_27_47) at=6n
meas tran n2_6 find v(x2.a_466_413) at=6n
meas tran n2_7 find v(x2.a_381_47) at=6n
meas tran n2_8 find v(x2.a_592_47) at=6n
meas tran n2_9 find v(x2.a_975_413) at=6n
meas tran n2_10 find v(x2.a_1017_47) at=6n
meas tran n2_q find v(q2) at=6n
echo "STELA STATE state=2 q=$&n2_q"
echo "STELA NODE state=2 node=a_1059_315 volts=$&n2_0"
echo "STELA NODE state=2 node=a_891_413 volts=$&n2_1"
echo "STELA NODE state=2 node=a_193_47 volts=$&n2_2"
echo "STELA NODE state=2 node=a_634_159 volts=$&n2_3"
echo "STELA NODE state=2 node=a_561_413 volts=$&n2_4"
echo "STELA NODE state=2 node=a_27_47 volts=$&n2_5"
echo "STELA NODE state=2 node=a_466_413 volts=$&n2_6"
echo "STELA NODE state=2 node=a_381_47 volts=$&n2_7"
echo "STELA NODE state=2 node=a_592_47 volts=$&n2_8"
echo "STELA NODE state=2 node=a_975_413 volts=$&n2_9"
echo "STELA NODE state=2 node=a_1017_47 volts=$&n2_10"

meas tran n3_0 find v(x3.a_1059_315) at=6n
meas tran n3_1 find v(x3.a_891_413) at=6n
meas tran n3_2 find v(x3.a_193_47) at=6n
meas tran n3_3 find v(x3.a_634_159) at=6n
meas tran n3_4 find v(x3.a_561_413) at=6n
meas tran n3_5 find v(x3.a_27_47) at=6n
meas tran n3_6 find v(x3.a_466_413) at=6n
meas tran n3_7 find v(x3.a_381_47) at=6n
meas tran n3_8 find v(x3.a_592_47) at=6n
meas tran n3_9 find v(x3.a_975_413) at=6n
meas tran n3_10 find v(x3.a_1017_47) at=6n
meas tran n3_q find v(q3) at=6n
echo "STELA STATE state=3 q=$&n3_q"
echo "STELA NODE state=3 node=a_1059_315 volts=$&n3_0"
echo "STELA NODE state=3 node=a_891_413 volts=$&n3_1"
echo "STELA NODE state=3 node=a_193_47 volts=$&n3_2"
echo "STELA NODE state=3 node=a_634_159 volts=$&n3_3"
echo "STELA NODE state=3 node=a_561_413 volts=$&n3_4"
echo "STELA NODE state=3 node=a_27_47 volts=$&n3_5"
echo "STELA NODE state=3 node=a_466_413 volts=$&n3_6"
echo "STELA NODE state=3 node=a_381_47 volts=$&n3_7"
echo "STELA NODE state=3 node=a_592_47 volts=$&n3_8"
echo "STELA NODE state=3 node=a_975_413 volts=$&n3_9"
echo "STELA NODE state=3 node=a_1017_47 volts=$&n3_10"

meas tran n4_0 find v(x4.a_1059_315) at=6n
meas tran n4_1 find v(x4.a_891_413) at=6n
meas tran n4_2 find v(x4.a_193_47) at=6n
meas tran n4_3 find v(x4.a_634_159) at=6n
meas tran n4_4 find v(x4.a_561_413) at=6n
meas tran n4_5 find v(x4.a_27_47) at=6n
meas tran n4_6 find v(x4.a_466_413) at=6n
meas tran n4_7 find v(x4.a_381_47) at=6n
meas tran n4_8 find v(x4.a_592_47) at=6n
meas tran n4_9 find v(x4.a_975_413) at=6n
meas tran n4_10 find v(x4.a_1017_47) at=6n
meas tran n4_q find v(q4) at=6n
echo "STELA STATE state=4 q=$&n4_q"
echo "STELA NODE state=4 node=a_1059_315 volts=$&n4_0"
echo "STELA NODE state=4 node=a_891_413 volts=$&n4_1"
echo "STELA NODE state=4 node=a_193_47 volts=$&n4_2"
echo "STELA NODE state=4 node=a_634_159 volts=$&n4_3"
echo "STELA NODE state=4 node=a_561_413 volts=$&n4_4"
echo "STELA NODE state=4 node=a_27_47 volts=$&n4_5"
echo "STELA NODE state=4 node=a_466_413 volts=$&n4_6"
echo "STELA NODE state=4 node=a_381_47 volts=$&n4_7"
echo "STELA NODE state=4 node=a_592_47 volts=$&n4_8"
echo "STELA NODE state=4 node=a_975_413 volts=$&n4_9"
echo "STELA NODE state=4 node=a_1017_47 volts=$&n4_10"

meas tran n5_0 find v(x5.a_1059_315) at=6n
meas tran n5_1 find v(x5.a_891_413) at=6n
meas tran n5_2 find v(x5.a_193_47) at=6n
meas tran n5_3 find v(x5.a_634_159) at=6n
meas tran n5_4 find v(x5.a_561_413) at=6n
meas tran n5_5 find v(x5.a_27_47) at=6n
meas tran n5_6 find v(x5.a_466_413) at=6n
meas tran n5_7 find v(x5.a_381_47) at=6n
meas tran n5_8 find v(x5.a_592_47) at=6n
meas tran n5_9 find v(x5.a_975_413) at=6n
meas tran n5_10 find v(x5.a_1017_47) at=6n
meas tran n5_q find v(q5) at=6n
echo "STELA STATE state=5 q=$&n5_q"
echo "STELA NODE state=5 node=a_1059_315 volts=$&n5_0"
echo "STELA NODE state=5 node=a_891_413 volts=$&n5_1"
echo "STELA NODE state=5 node=a_193_47 volts=$&n5_2"
echo "STELA NODE state=5 node=a_634_159 volts=$&n5_3"
echo "STELA NODE state=5 node=a_561_413 volts=$&n5_4"
echo "STELA NODE state=5 node=a_27_47 volts=$&n5_5"
echo "STELA NODE state=5 node=a_466_413 volts=$&n5_6"
echo "STELA NODE state=5 node=a_381_47 volts=$&n5_7"
echo "STELA NODE state=5 node=a_592_47 volts=$&n5_8"
echo "STELA NODE state=5 node=a_975_413 volts=$&n5_9"
echo "STELA NODE state=5 node=a_1017_47 volts=$&n5_10"

meas tran n6_0 find v(x6.a_1059_315) at=6n
meas tran n6_1 find v(x6.a_891_413) at=6n
meas tran n6_2 find v(x6.a_193_47) at=6n
meas tran n6_3 find v(x6.a_634_159) at=6n
meas tran n6_4 find v(x6.a_561_413) at=6n
meas tran n6_5 find v(x6.a_27_47) at=6n
meas tran n6_6 find v(x6.a_466_413) at=6n
meas tran n6_7 find v(x6.a_381_47) at=6n
meas tran n6_8 find v(x6.a_592_47) at=6n
meas tran n6_9 find v(x6.a_975_413) at=6n
meas tran n6_10 find v(x6.a_1017_47) at=6n
meas tran n6_q find v(q6) at=6n
echo "STELA STATE state=6 q=$&n6_q"
echo "STELA NODE state=6 node=a_1059_315 volts=$&n6_0"
echo "STELA NODE state=6 node=a_891_413 volts=$&n6_1"
echo "STELA NODE state=6 node=a_193_47 volts=$&n6_2"
echo "STELA NODE state=6 node=a_634_159 volts=$&n6_3"
echo "STELA NODE state=6 node=a_561_413 volts=$&n6_4"
echo "STELA NODE state=6 node=a_27_47 volts=$&n6_5"
echo "STELA NODE state=6 node=a_466_413 volts=$&n6_6"
echo "STELA NODE state=6 node=a_381_47 volts=$&n6_7"
echo "STELA NODE state=6 node=a_592_47 volts=$&n6_8"
echo "STELA NODE state=6 node=a_975_413 volts=$&n6_9"
echo "STELA NODE state=6 node=a_1017_47 volts=$&n6_10"

meas tran n7_0 find v(x7.a_1059_315) at=6n
meas tran n7_1 find v(x7.a_891_413) at=6n
meas tran n7_2 find v(x7.a_193_47) at=6n
meas tran n7_3 find v(x7.a_634_159) at=6n
meas tran n7_4 find v(x7.a_561_413) at=6n
meas tran n7_5 find v(x7.a_27_47) at=6n
meas tran n7_6 find v(x7.a_466_413) at=6n
meas tran n7_7 find v(x7.a_381_47) at=6n
meas tran n7_8 find v(x7.a_592_47) at=6n
meas tran n7_9 find v(x7.a_975_413) at=6n
meas tran n7_10 find v(x7.a_1017_47) at=6n
meas tran n7_q find v(q7) at=6n
echo "STELA STATE state=7 q=$&n7_q"
echo "STELA NODE state=7 node=a_1059_315 volts=$&n7_0"
echo "STELA NODE state=7 node=a_891_413 volts=$&n7_1"
echo "STELA NODE state=7 node=a_193_47 volts=$&n7_2"
echo "STELA NODE state=7 node=a_634_159 volts=$&n7_3"
echo "STELA NODE state=7 node=a_561_413 volts=$&n7_4"
echo "STELA NODE state=7 node=a_27_47 volts=$&n7_5"
echo "STELA NODE state=7 node=a_466_413 volts=$&n7_6"
echo "STELA NODE state=7 node=a_381_47 volts=$&n7_7"
echo "STELA NODE state=7 node=a_592_47 volts=$&n7_8"
echo "STELA NODE state=7 node=a_975_413 volts=$&n7_9"
echo "STELA NODE state=7 node=a_1017_47 volts=$&n7_10"

echo "STELA END"
.endc
.end
