* csense static transfer at the reset code
* q low, sw loaded by a DC current from 0 to 100 mA in 10 mA steps.

.param vdd=1.2
.param ib=10u

* stated pedestal P_typ: zero_ma of the extracted block's nominal tt run (design notes, Sign-off results)
.csparam stated_pedestal_ma=12.5237

* zero-current reading of the designed pedestal, 12.5 uA at 2.50 kOhm and tap 62/77 (model, tt)
.csparam v0_design=25.2m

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
vq q 0 0
il sw 0 0
cload out 0 200f

* Start Newton near the on-time levels of the loop, because from all nodes at zero it does not
* find the loop's solution. Keep sp and b a few mV below their tt levels: from tt's own levels
* Newton fails at sf. Use KLU, because Sparse 1.3 spends about 16 s reordering the matrix
* of the 2,000 switch fingers at every operating point.
.options reltol=1e-6 vntol=1e-9 klu
.nodeset v(sw)={vdd} v(xdut.sp)={vdd-0.028} v(xdut.b)={vdd-0.024} v(xdut.g1)={vdd-0.45}
+ v(xdut.x)=0.61 v(xdut.vcc)=0.61 v(xdut.oa)=0.70 v(xdut.tail)=0.2 v(xdut.c)=0.6 v(xdut.g6)=0.72
+ v(xdut.pb)=0.72 v(xdut.vb)=0.62 v(xdut.ntop)=0.040 v(out)=0.033
.save v(out) v(xdut.sp) v(xdut.b) i(vvin) i(vvdda) i(vbias)

.control
* Newton alone at every point: no gmin or source stepping and no transient operating point,
* so a point that does not converge voids the run instead of landing on another solution
optran 1 0 0 0 1u 0

* Leave HSPICE mode after reading, so that each point of the sweep starts from the one before.
* In HSPICE mode ngspice restarts every point from the node set, and ngspice sets the mode
* again whenever it reads a file, so an empty script does it.
unset ngbehavior
echo "*ng_script" > compat.cir
source compat.cir

* sweep from zero to 100 mA
dc il 0 0.1 0.01
let points = length(v(out))
if points < 11
  echo "static: the sweep stopped after $&points of 11 points"
  quit 1
end
let il_a = vector(11) * 0.01
let v0_v = v(out)[0]
let vin_zero_ua = -i(vvin)[0] * 1e6

* best-fit line over 10 to 100 mA
let x = il_a[1,10]
let y = v(out)[1,10]
let xm = mean(x)
let ym = mean(y)
let gain_vpa = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))

* an open loop at zero current reads near zero and would pass as a false zero
let v0_min = 0.25 * v0_design
if v0_v < v0_min
  echo "static: zero-current reading $&v0_v V is under a quarter of the designed pedestal, loop open"
  quit 1
end

* figures, the offset taken about the stated pedestal
let gain_error_pct = (gain_vpa / 2 - 1) * 100
let zero_ma = v0_v / gain_vpa * 1000
let offset_ma = zero_ma - stated_pedestal_ma
let supply_ua = (-i(vvin)[10] - i(vvdda)[10] - i(vbias)[10] - il_a[10]) * 1e6
let vdda_ua = -i(vvdda)[10] * 1e6
let ibias_ua = -i(vbias)[10] * 1e6
let p_typ_ma = stated_pedestal_ma

* pair's systematic offset V(sp) - V(b) at zero and full scale (diagnostic)
let pair_offset_mv = (v(xdut.sp)[0] - v(xdut.b)[0]) * 1000
let pair_offset_fs_mv = (v(xdut.sp)[10] - v(xdut.b)[10]) * 1000
print v0_v
print gain_vpa
print gain_error_pct
print zero_ma
print p_typ_ma
print offset_ma
print supply_ua
print vin_zero_ua
print vdda_ua
print ibias_ua
print pair_offset_mv
print pair_offset_fs_mv
.endc
.end
