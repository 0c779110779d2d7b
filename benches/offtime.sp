* csense off-time hold of B, the pair's sources and C
* q rises from 1 to 2 ns. The step run takes sw from vin to -0.05 V from 2 to 3 ns, the level run keeps it at vin.

.param vdd=1.2
.param ib=10u
.param vlow=-0.05

xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vvin vin 0 {vdd}
vvdda vdda 0 {vdd}
vbias vbias 0 {vdd}
iibias vbias ibias {ib}
cload out 0 200f

* Drive q high, and step sw in series with its on-time level. Feed sw through 1 mOhm, because with
* sw on an ideal source KLU finds the extracted block's matrix singular at the operating point.
vq q 0 pwl(0 0 1n 0 2n {vdd})
vlevel level 0 {vdd}
vstep drive level pwl(0 0 2n 0 3n {vlow-vdd})
rdrive drive sw 1m

* Hold g1 through a resistor that the control script switches from 1 TOhm to 1 mOhm, so that
* g1 is free for the on-time operating point and then held at exactly that level.
vhold hold 0 {vdd-0.380}
rhold hold xdut.g1 1e12

* Start Newton near the on-time levels of the loop. Use KLU for the 2,000 switch fingers.
.options klu
.nodeset v(xdut.sp)={vdd-0.024} v(xdut.b)={vdd-0.020} v(xdut.g1)={vdd-0.380}
+ v(xdut.c)=0.6 v(xdut.g6)=0.74 v(xdut.pb)=0.76 v(xdut.vb)=0.62 v(xdut.ntop)=0.040 v(out)=0.033
.save v(xdut.b) v(xdut.sp) v(xdut.c) v(xdut.g1) v(sw) v(q)

.control
* Use Newton alone, so that an operating point that does not converge voids the run
optran 1 0 0 0 1u 0

* Find the on-time operating point at zero current
op
let g1_on_v = v(xdut.g1)
print g1_on_v

* Hold g1 at that level
alter vhold dc = g1_on_v
alter rhold = 1m

* Run with sw stepped
tran 0.2n 28n
let last = length(time) - 1
let stop_ns_step = time[last] * 1e9
let b_start_step = v(xdut.b)[0]
let b_end_step = v(xdut.b)[last]
let sp_start_step = v(xdut.sp)[0]
let sp_end_step = v(xdut.sp)[last]
let c_start_step = v(xdut.c)[0]
let c_end_step = v(xdut.c)[last]
let g1_start_step = v(xdut.g1)[0]
let g1_end_step = v(xdut.g1)[last]
let sw_start_step = v(sw)[0]
let sw_end_step = v(sw)[last]
let q_end_step = v(q)[last]
print stop_ns_step b_start_step b_end_step sp_start_step sp_end_step c_start_step c_end_step
print g1_start_step g1_end_step sw_start_step sw_end_step q_end_step

* Flatten the step and run with sw at its on-time level
alter @vstep[pwl] = [ 0 0 28n 0 ]
tran 0.2n 28n
let last = length(time) - 1
let stop_ns_level = time[last] * 1e9
let b_start_level = v(xdut.b)[0]
let b_end_level = v(xdut.b)[last]
let sp_start_level = v(xdut.sp)[0]
let sp_end_level = v(xdut.sp)[last]
let c_start_level = v(xdut.c)[0]
let c_end_level = v(xdut.c)[last]
let g1_start_level = v(xdut.g1)[0]
let g1_end_level = v(xdut.g1)[last]
let sw_start_level = v(sw)[0]
let sw_end_level = v(sw)[last]
let q_end_level = v(q)[last]
print stop_ns_level b_start_level b_end_level sp_start_level sp_end_level c_start_level c_end_level
print g1_start_level g1_end_level sw_start_level sw_end_level q_end_level
.endc
.end
