* ldo re-step bench over a grid of delays

.param cload=100p

* Delays of the grid, 50 ns to 20 us in 13 steps of about 1.65 times
*
* Each release from 10 mA at r(k) takes 1 us, the load returns in 1 us at u(k) after the delay, and 15 us at
* 10 mA follow, so that the next release starts settled; the from-rest step comes first, at 5 us
* Begin: delays and steps typed out by generators/restep_grid.py
.param d1=50n d2=82n d3=135n d4=220n d5=360n d6=600n d7=1u d8=1.6u d9=2.7u d10=4.4u d11=7.3u d12=12u d13=20u
.param hold=15u r1=26u
.param u1={r1+1u+d1} r2={u1+1u+hold}
.param u2={r2+1u+d2} r3={u2+1u+hold}
.param u3={r3+1u+d3} r4={u3+1u+hold}
.param u4={r4+1u+d4} r5={u4+1u+hold}
.param u5={r5+1u+d5} r6={u5+1u+hold}
.param u6={r6+1u+d6} r7={u6+1u+hold}
.param u7={r7+1u+d7} r8={u7+1u+hold}
.param u8={r8+1u+d8} r9={u8+1u+hold}
.param u9={r9+1u+d9} r10={u9+1u+hold}
.param u10={r10+1u+d10} r11={u10+1u+hold}
.param u11={r11+1u+d11} r12={u11+1u+hold}
.param u12={r12+1u+d12} r13={u12+1u+hold}
.param u13={r13+1u+d13} r14={u13+1u+hold}
.csparam r1=r1 u1=u1 r2=r2 u2=u2 r3=r3 u3=u3 r4=r4 u4=u4 r5=r5 u5=u5 r6=r6 u6=u6 r7=r7 u7=u7 r8=r8 u8=u8 r9=r9 u9=u9 r10=r10 u10=u10 r11=r11 u11=u11 r12=r12 u12=u12 r13=r13 u13=u13 r14=r14 hold=hold
* End of the typed-out delays and steps


* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 1.4

* Regulator under test, FB at VOUT, and the chained steps
Xdut VIN 0 VREF VOUT VOUT ldo
* Begin: delays and steps typed out by generators/restep_grid.py
Iload VOUT 0 pwl(0 0 5u 0 6u 10m
+ {r1} 10m {r1+1u} 0 {u1} 0 {u1+1u} 10m
+ {r2} 10m {r2+1u} 0 {u2} 0 {u2+1u} 10m
+ {r3} 10m {r3+1u} 0 {u3} 0 {u3+1u} 10m
+ {r4} 10m {r4+1u} 0 {u4} 0 {u4+1u} 10m
+ {r5} 10m {r5+1u} 0 {u5} 0 {u5+1u} 10m
+ {r6} 10m {r6+1u} 0 {u6} 0 {u6+1u} 10m
+ {r7} 10m {r7+1u} 0 {u7} 0 {u7+1u} 10m
+ {r8} 10m {r8+1u} 0 {u8} 0 {u8+1u} 10m
+ {r9} 10m {r9+1u} 0 {u9} 0 {u9+1u} 10m
+ {r10} 10m {r10+1u} 0 {u10} 0 {u10+1u} 10m
+ {r11} 10m {r11+1u} 0 {u11} 0 {u11+1u} 10m
+ {r12} 10m {r12+1u} 0 {u12} 0 {u12+1u} 10m
+ {r13} 10m {r13+1u} 0 {u13} 0 {u13+1u} 10m)
* End of the typed-out delays and steps
Cload VOUT 0 {cload}

.control
set noaskquit
set claim = 1

* Check that VOUT regulates at rest
op
let error_mv = (v(vout) - v(vref)) * 1000
print error_mv
if abs(error_mv) > 20
  echo "restep: no figure claimed, VOUT is off VREF by more than 20 mV at rest"
  set claim = 0
end

* Run every step in one transient
* Begin: delays and steps typed out by generators/restep_grid.py
set end_text = $&r14
* End of the typed-out delays and steps
tran 10n $end_text 0 20n

* Read the settled VOUT at rest and at 10 mA before the first release
meas tran rest_v avg v(vout) from=4u to=5u
meas tran loaded_v avg v(vout) from=21u to=26u
meas tran rest_least_v min v(vout) from=5u to=26u
let undershoot_rest_mv = (rest_v - rest_least_v) * 1000
if undershoot_rest_mv < 0
  let undershoot_rest_mv = 0
end
set rest_text = $&rest_v
set loaded_text = $&loaded_v

* Measure each step after a release: its dip below the settled VOUT at rest, VOUT - VREF just before it, and the
* overshoot of the release before it; refuse a release that starts more than 5 mV off the settled VOUT at 10 mA
let undershoot_restep_mv = 0
let overshoot_mv = 0
let restep_jump_mv = 0
let previous_mv = -1
* Begin: delays and steps typed out by generators/restep_grid.py
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
* End of the typed-out delays and steps
  let t_release = r$k
  let t_up = u$k
  let t_next = t_up + 1u + hold
  let t_before = t_release - 2u
  set release_text = $&t_release
  set up_text = $&t_up
  set next_text = $&t_next
  set before_text = $&t_before
  meas tran before_high max v(vout) from=$before_text to=$release_text
  meas tran before_low min v(vout) from=$before_text to=$release_text
  if before_high - $loaded_text > 5m
    echo "restep: no figure claimed, the release at $release_text s starts unsettled"
    set claim = 0
  end
  if $loaded_text - before_low > 5m
    echo "restep: no figure claimed, the release at $release_text s starts unsettled"
    set claim = 0
  end
  meas tran pre_v find v(vout) at=$up_text
  meas tran high_v max v(vout) from=$release_text to=$up_text
  meas tran low_v min v(vout) from=$up_text to=$next_text
  let dip_mv = ($rest_text - low_v) * 1000
  let pre_offset_mv = (pre_v - v(vref)[0]) * 1000
  let release_mv = (high_v - $loaded_text) * 1000
  let delay_ns = (t_up - t_release - 1u) * 1e9
  echo "restep: delay $&delay_ns ns dips $&dip_mv mV, VOUT - VREF $&pre_offset_mv mV before the step, overshoot $&release_mv mV"
  if dip_mv > undershoot_restep_mv
    let undershoot_restep_mv = dip_mv
  end
  if release_mv > overshoot_mv
    let overshoot_mv = release_mv
  end
  if previous_mv > -1
    if abs(dip_mv - previous_mv) > restep_jump_mv
      let restep_jump_mv = abs(dip_mv - previous_mv)
    end
  end
  let previous_mv = dip_mv
end

* Take the largest dip, from rest or after a release
let undershoot_mv = undershoot_rest_mv
if undershoot_restep_mv > undershoot_mv
  let undershoot_mv = undershoot_restep_mv
end

* Print failing figures where VOUT does not regulate at rest or the steps are not independent
let restep_refused = 0
if $claim = 0
  let restep_refused = 1
  let undershoot_mv = 1000
  let undershoot_restep_mv = 1000
end
print restep_refused undershoot_rest_mv undershoot_restep_mv restep_jump_mv overshoot_mv
print undershoot_mv
.endc
