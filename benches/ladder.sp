* ladder_test tap ratios

.param vdd=1.2

xdut vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ntop ladder_test
vtop ntop 0 {vdd}
vvss vss 0 0

.control
op

* tap ratio against k/9, the error of largest size kept with its sign
let tap_error_pct = 0
let worst_tap = 0
foreach k 1 2 3 4 5 6 7 8
  let error = (v(tap$k) / v(ntop) * 9 / $k - 1) * 100
  if abs(error) > abs(tap_error_pct)
    let tap_error_pct = error
    let worst_tap = $k
  end
end
let ladder_ua = -i(vtop) * 1e6
print tap_error_pct
print worst_tap
print ladder_ua
.endc
.end
