* csense static transfer at the reset code
* q low, sw loaded by a DC current from 0 to 100 mA in 10 mA steps.
* The sweep runs downwards from 100 mA to 10 mA, and the zero-current point is
* a separate operating point. That point uses source stepping instead of gmin
* stepping, because gmin stepping can land on a non-physical solution in which
* ntop sits hundreds of volts below ground, where the res_xhigh_po model
* carries almost no current.

.param vdd=1.2
.param ib=10u
* zero-current reading of the designed pedestal, 16.7 uA at 2.70 kOhm and tap 62/77 (model, tt)
.csparam v0_design=36m

xdut vin sw q vdda 0 ibias out csense
vvin vin 0 {vdd}
vvdda vdda 0 {vdd}
vbias vbias 0 {vdd}
iibias vbias ibias {ib}
vq q 0 0
il sw 0 0
cload out 0 200f

.options reltol=1e-6 vntol=1e-9
.nodeset v(xdut.ntop)=0.05 v(out)=0.04
.save v(out) i(vvin) i(vvdda) i(vbias)

.control
* zero-current point, kept as text because every analysis starts a new plot
* Repeat the operating point from the source-stepping solution, because that
* solution leaves a residual of about 11 uA on the 2000 gates of MP1.
option gminsteps=0
op
option gminsteps=10
op
let v0_op = v(out)
let vin_zero_op = -i(vvin) * 1e6
set v0_text = "$&v0_op"
set vin_zero_text = "$&vin_zero_op"

* sweep from 100 mA down to 10 mA
dc il 0.1 0.01 -0.01
let il_a = 0.1 - vector(10) * 0.01
let v0 = $v0_text
let vin_zero = $vin_zero_text

* best-fit line over 10 to 100 mA
let x = il_a
let y = v(out)
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))

* an open loop at zero current reads near zero and would pass as a false zero
let v0_min = 0.25 * v0_design
if v0 < v0_min
  echo "static: zero-current reading $&v0 V is under a quarter of the designed pedestal, loop open"
  quit 1
end

let gain_error = (gain / 2 - 1) * 100
let offset = v0 / gain * 1000
let supply = (-i(vvin)[0] - i(vvdda)[0] - i(vbias)[0] - il_a[0]) * 1e6
let vdda_full = -i(vvdda)[0] * 1e6
let ibias_full = -i(vbias)[0] * 1e6

echo "gain_vpa = $&gain"
echo "gain_error_pct = $&gain_error"
echo "offset_ma = $&offset"
echo "supply_ua = $&supply"
echo "vin_zero_ua = $&vin_zero"
echo "vdda_ua = $&vdda_full"
echo "ibias_ua = $&ibias_full"
.endc
.end
