* ldo load step bench

.param cload=100p

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 1.4

* Regulator under test, FB at VOUT; 0 to 10 mA in 1 us at 5 us, back at 45 us
Xdut VIN 0 VREF VOUT VOUT ldo
Iload VOUT 0 pwl(0 0 5u 0 6u 10m 45u 10m 46u 0 86u 0)
Cload VOUT 0 {cload}

.control
set noaskquit
set claim = 1
set settled = 1

* Check that VOUT regulates at rest
op
let error_mv = (v(vout) - v(vref)) * 1000
print error_mv
if abs(error_mv) > 20
  echo "load_step: no figure claimed, VOUT is off VREF by more than 20 mV at rest"
  set claim = 0
end

* Step up from rest, then release
tran 10n 86u 0 20n
let t = time
let x = v(vout)
let index = vector(length(t))

* Read the settled VOUT at rest
let window = (t ge 4u) * (t le 5u)
let rest_v = mean(x * window) / mean(window)
set rest_text = $&rest_v

* Measure the step up over 5 us to 45 us, settled over its last 5 us
let window = (t ge 5u) * (t le 45u)
let tail = (t ge 40u) * (t le 45u)
let least_v = vecmin(x + (1 - window) * 10)
let undershoot_rest_mv = (rest_v - least_v) * 1000
if undershoot_rest_mv < 0
  let undershoot_rest_mv = 0
end
let final_up_v = mean(x * tail) / mean(tail)
let tail_error = vecmax(abs(x - final_up_v) * tail)
if tail_error > 14m
  echo "load_step: VOUT does not settle within 14 mV after the step up"
  set settled = 0
end
let last = vecmax((abs(x - final_up_v) gt 14m) * window * index)
let settle_up_us = 0
if last > 0
  let settle_up_us = (t[last] - 5u) * 1e6
end

* Measure the release over 45 us to 86 us, settled over its last 5 us
let window = (t ge 45u) * (t le 86u)
let tail = (t ge 81u) * (t le 86u)
let greatest_v = vecmax(x - (1 - window) * 10)
let overshoot_mv = (greatest_v - final_up_v) * 1000
if overshoot_mv < 0
  let overshoot_mv = 0
end
let final_down_v = mean(x * tail) / mean(tail)
let tail_error = vecmax(abs(x - final_down_v) * tail)
if tail_error > 14m
  echo "load_step: VOUT does not settle within 14 mV after the release"
  set settled = 0
end
let last = vecmax((abs(x - final_down_v) gt 14m) * window * index)
let settle_down_us = 0
if last > 0
  let settle_down_us = (t[last] - 45u) * 1e6
end
print undershoot_rest_mv overshoot_mv settle_up_us settle_down_us
set figures = ( $&undershoot_rest_mv $&overshoot_mv $&settle_up_us $&settle_down_us )

* Step up again at each delay after a release that starts from 10 mA
set dips = ( )
foreach delay 0.5u 1u 2u 5u
  let t_up = 6u + $delay
  let t_full = t_up + 1u
  let t_end = t_full + 20u
  set up_text = $&t_up
  alter @iload[pwl] = [ 0 10m 5u 10m 6u 0 $&t_up 0 $&t_full 10m $&t_end 10m ]
  tran 10n $&t_end 0 20n
  let t = time
  let x = v(vout)
  let window = t ge $up_text
  let least_v = vecmin(x + (1 - window) * 10)
  let dip_mv = ($rest_text - least_v) * 1000
  echo "load_step: the step $delay after the release dips $&dip_mv mV below the settled VOUT"
  set dips = ( $dips $&dip_mv )
end

* Take the largest dip, from rest or after a release
let undershoot_mv = $figures[1]
let undershoot_restep_mv = $dips[1]
foreach dip $dips
  if $dip > undershoot_restep_mv
    let undershoot_restep_mv = $dip
  end
end
if undershoot_restep_mv > undershoot_mv
  let undershoot_mv = undershoot_restep_mv
end

* Take the slower edge, or a failing 1000 where VOUT never settles
let overshoot_mv = $figures[2]
let settle_us = $figures[3]
if $figures[4] > settle_us
  let settle_us = $figures[4]
end
if $settled = 0
  let settle_us = 1000
end

* Print failing figures where VOUT does not regulate at rest
let load_step_refused = 0
if $claim = 0
  let load_step_refused = 1
  let undershoot_mv = 1000
  let overshoot_mv = 1000
  let settle_us = 1000
end
print load_step_refused undershoot_restep_mv
print undershoot_mv overshoot_mv settle_us
.endc
