* pair_test drain-current match at equal bias

.param vdd=1.2

* Feed the common source from a tail current, as in a differential pair at balance.
* The gate sits at a fixed level and both drains at ground, so each device keeps
* V_SD above 0.5 V at every corner.
xdut da db g s pair_test
vsupply supply 0 {vdd}
itail supply s 2u
vg g 0 0.4
vda da 0 0
vdb db 0 0

.control
* sweep the tail from 1% under its 2 uA, for the transconductance
dc itail 1.98u 2u 0.02u
if length(v(s)) < 2
  echo "pair: the tail sweep stopped early"
  quit 1
end
let current_a = i(vda)[1]
let current_b = i(vdb)[1]
if current_a <= 0 or current_b <= 0
  echo "pair: a device carries no current"
  quit 1
end
let gm = 0.02u / (v(s)[1] - v(s)[0]) / 2

* figures: current difference against the mean, and the gate offset that it stands for
let mismatch_pct = (current_a - current_b) / ((current_a + current_b) / 2) * 100
let offset_mv = (current_a - current_b) / gm * 1000
let current_ua = (current_a + current_b) / 2 * 1e6
let gm_us = gm * 1e6
let vsg_v = v(s)[1] - v(g)[1]
print mismatch_pct
print offset_mv
print current_ua
print gm_us
print vsg_v
.endc
.end
