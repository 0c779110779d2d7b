* switch_array_test current ratio of MP1 to MS

.param vdd=1.2

* Gate on, both drains 100 mV under vin as at full scale
xdut vin sw q b switch_array_test
vvin vin 0 {vdd}
vq q 0 0
vsw sw 0 {vdd-0.1}
vb b 0 {vdd-0.1}

.control
op
let isw = i(vsw)
let ib = i(vb)
if ib <= 0
  echo "switch_array: the sense unit carries no current"
  quit 1
end

* figures: the ratio against its 24 units
let ratio = isw / ib
let ratio_error_pct = (ratio / 24 - 1) * 100
let sense_ua = ib * 1e6
print ratio
print ratio_error_pct
print sense_ua
.endc
.end
