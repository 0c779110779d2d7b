* csense ramp of 10 to 100 mA over the on-time

.param vdd=1.2
.param ib=10u
.param ilow=0.01

xdut vin sw q vdda 0 ibias out csense
vvin vin 0 {vdd}
vvdda vdda 0 {vdd}
vbias vbias 0 {vdd}
iibias vbias ibias {ib}

* Load out through a stand-in for the code-0 path of the tap tree, which is not drawn yet:
* 638 ohm from the reset tap (4180 ohm) to tap 46 (4818 ohm), and the tree's budget of
* 1 kOhm and 50 fF, so that (4818 + 1000) x (50 + 200) fF = 1.45 ns stays under 1.5 ns.
* It belongs to the bench and keeps the gain of the reset tap.
rtap out tap46 638
rtree tap46 outc 1k
ctree outc 0 50f
cload outc 0 200f

* Drive q low for 75 ns of every 100 ns, with 1 ns edges
vq q 0 pulse(0 {vdd} 75n 1n 1n 24n 100n)

* Hold sw near ground while q is high: an ideal low-side switch of 2 S at q = vdd
blow sw 0 i = 2 * v(q) / {vdd} * v(sw)

* Drive the 1 uH inductor from sw to x with a set inductor voltage, 1.2 V in the on-times
* and -3.6 V in the 25 ns off-times, its edges centred on the 50% points of q, so that the
* current rises from 10 to 100 mA in each on-time and falls back in each off-time. ngspice
* applies an inductor's starting current only without an operating point, so the inductor
* starts at zero and istart beside it carries the starting 10 mA. The 1 mOhm closes the loop
* of the inductor and its source at DC and moves the current by under 0.01 mA in a run.
linductor sw lx 1u
vsense lx lr 0
rloop lr x 1m
bx x 0 v = v(sw) - v(vl)
vvl vl 0 pwl(0 0 0.4n 0 0.6n 1.2 75.4n 1.2 75.6n -3.6 100.4n -3.6 100.6n 1.2 175.4n 1.2 175.6n -3.6
+ 200.4n -3.6 200.6n 1.2 275.4n 1.2 275.6n -3.6)
istart sw 0 {ilow}

* Start Newton near the on-time levels of the loop at zero current, as the static bench does.
* Use KLU for the 2,000 switch fingers.
.options klu noinit
.nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.025} v(xdut.b)={vdd-0.028} v(xdut.g1)={vdd-0.45}
+ v(xdut.x)=0.61 v(xdut.vcc)=0.61 v(xdut.oa)=0.70 v(xdut.tail)=0.2 v(xdut.c)=0.6 v(xdut.g6)=0.72
+ v(xdut.pb)=0.72 v(xdut.vb)=0.62 v(xdut.ntop)=0.040 v(out)=0.033 v(tap46)=0.033 v(outc)=0.033
.save v(outc) i(vsense) v(q)

.control
* Use Newton alone, so that an operating point that does not converge voids the run
optran 1 0 0 0 1u 0

* Leave HSPICE mode, so that each point of the sweep starts from the one before
unset ngbehavior
echo "*ng_script" > compat.cir
source compat.cir

* Read the static output at 10 and 100 mA with q low
dc istart 0 0.1 0.01
let points = length(v(outc))
if points < 11
  echo "ramp: the static sweep stopped after $&points of 11 points"
  quit 1
end
let v10 = v(outc)[1]
let v100 = v(outc)[10]
echo "ramp: static output $&v10 V at 10 mA, $&v100 V at 100 mA"
echo "$&v10 $&v100" > ramp_static.txt
alter istart dc = 0.01

* Run three periods from 10 mA
tran 0.05n 276n 0 0.2n
let il = i(vsense) + 0.01
wrdata ramp_wave.txt v(outc) il v(q)
.endc
.end
