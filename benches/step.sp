* csense settling after a current step between on-times

.param vdd=1.2
.param ib=10u
.param ilow=0.01

xdut vin sw q vdda 0 ibias out trim4 trim3 trim2 trim1 trim0 csense

* Hold the trim pins at the reset code 16. The control section sets codes 0, 16 and 31 in
* turn with alter, which reads a number or a vector but not a parameter, so trim_high carries vdd.
.csparam trim_high={vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

vvin vin 0 {vdd}
vvdda vdda 0 {vdd}
vbias vbias 0 {vdd}
iibias vbias ibias {ib}

* Output load
cload out 0 200f

* Drive q low for 75 ns of every 100 ns, with 1 ns edges
vq q 0 pulse(0 {vdd} 75n 1n 1n 24n 100n)

* Hold sw near ground while q is high: an ideal low-side switch of 2 S at q = vdd
blow sw 0 i = 2 * v(q) / {vdd} * v(sw)

* Drive the 1 uH inductor from sw to x with a set inductor voltage, zero in the on-times and
* 3.6 V for each 25 ns off-time, its edges centred on the 50% points of q. ngspice applies an
* inductor's starting current only without an operating point, so the inductor starts at zero
* and istart beside it carries the starting 10 mA. The 1 mOhm closes the loop of the
* inductor and its source at DC and moves the current by under 0.01 mA in a run.
linductor sw lx 1u
vsense lx lr 0
rloop lr x 1m
bx x 0 v = v(sw) - v(vl)
vvl vl 0 pwl(0 0 75.4n 0 75.6n 3.6 100.4n 3.6 100.6n 0 175.4n 0 175.6n -3.6 200.4n -3.6 200.6n 0)
istart sw 0 {ilow}

* Start Newton near the on-time levels of the loop at zero current, as the static bench does.
* Use KLU for the 2,000 switch fingers.
.options klu noinit
.nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.028} v(xdut.b)={vdd-0.024} v(xdut.g1)={vdd-0.45}
+ v(xdut.x)=0.61 v(xdut.vcc)=0.61 v(xdut.oa)=0.70 v(xdut.tail)=0.2 v(xdut.c)=0.6 v(xdut.g6)=0.72
+ v(xdut.pb)=0.72 v(xdut.vb)=0.62 v(xdut.ntop)=0.040 v(out)=0.033
.save v(out) i(vsense) v(q) v(xdut.b) v(sw)

.control
* Use Newton alone, so that an operating point that does not converge voids the run
optran 1 0 0 0 1u 0

* Leave HSPICE mode, so that each point of the sweep starts from the one before
unset ngbehavior
echo "*ng_script" > compat.cir
source compat.cir

* Run each code from the same state. The sweep restores istart when it ends and
* alter sets it again, and each transient starts from its own operating point.
foreach code 0 16 31
  * Set the trim pins
  if $code = 0
    alter vtrim4 dc = 0
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  end
  if $code = 16
    alter vtrim4 dc = trim_high
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  end
  if $code = 31
    alter vtrim4 dc = trim_high
    alter vtrim3 dc = trim_high
    alter vtrim2 dc = trim_high
    alter vtrim1 dc = trim_high
    alter vtrim0 dc = trim_high
  end

  * Read the static output at 10 and 100 mA with q low
  echo "step: code $code, static sweep"
  dc istart 0 0.1 0.01
  let points = length(v(out))
  if points < 11
    echo "step: code $code, the static sweep stopped after $&points of 11 points"
    quit 1
  end
  let v10 = v(out)[1]
  let v100 = v(out)[10]
  echo "step: static output $&v10 V at 10 mA, $&v100 V at 100 mA, code $code"
  echo "$&v10 $&v100" > step_static_c{$code}.txt
  alter istart dc = 0.01

  * Run three periods: 10 mA, then 100 mA (the rise step), then 10 mA (the fall step)
  echo "step: code $code, transient"
  tran 0.05n 276n 0 0.2n
  let il = i(vsense) + 0.01
  wrdata step_wave_c{$code}.txt v(out) il v(q) v(xdut.b) v(sw)
end
.endc
.end
