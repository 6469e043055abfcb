* ldo load step bench

.param cload=100p vref=1.4
.csparam cap_now={cload}

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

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
*
* Hold the time step to 2 ns here and below: at 20 ns the dips came out up to 40 mV off, either way, and
* neighbouring delays seemed to jump where the loop's response was only sampled coarsely
tran 1n 86u 0 2n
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
print undershoot_rest_mv settle_up_us settle_down_us
set figures = ( $&undershoot_rest_mv $&overshoot_mv $&settle_up_us $&settle_down_us )

* Step up again after a release from 10 mA at every delay of a grid, 50 ns to 20 us about 1.65 times apart, at the
* row's capacitor only
*
* Start each from the operating point at 10 mA, so that the steps are independent: release in 1 us at 0.5 us, wait
* the delay, step up in 1 us, and run 6 us more. Print the dip below the settled VOUT at rest, VOUT - VREF just
* before the step and the release's overshoot. Refuse a step that has not settled within 14 mV of the VOUT at
* 10 mA by the run's end, since its dip may lie later. Keep the running figures in variables, since each run
* makes a new plot
set worst_dip = 0
set worst_release = 0
set worst_jump = 0
set previous = -1000
if abs(cap_now - 100p) < 1p
  foreach delay 50n 82n 135n 220n 360n 600n 1u 1.6u 2.7u 4.4u 7.3u 12u 20u
    let t_up = 1.5u + $delay
    let t_full = t_up + 1u
    let t_end = t_full + 6u
    let t_last = t_end - 10n
    set up_text = $&t_up
    set end_text = $&t_end
    set last_text = $&t_last
    alter @iload[pwl] = [ 0 10m 0.5u 10m 1.5u 0 $&t_up 0 $&t_full 10m $&t_end 10m ]
    tran 1n $end_text 0 2n
    meas tran loaded_v find v(vout) at=0.5u
    meas tran high_v max v(vout) from=0.5u to=$up_text
    meas tran pre_v find v(vout) at=$up_text
    meas tran low_v min v(vout) from=$up_text to=$end_text
    meas tran last_v find v(vout) at=$last_text
    let dip_mv = ($rest_text - low_v) * 1000
    let pre_offset_mv = (pre_v - v(vref)[0]) * 1000
    let release_mv = (high_v - loaded_v) * 1000
    let delay_ns = $delay * 1e9
    echo "load_step: delay $&delay_ns ns dips $&dip_mv mV, VOUT - VREF $&pre_offset_mv mV before the step, overshoot $&release_mv mV"
    if abs(last_v - loaded_v) > 14m
      echo "load_step: no figure claimed, the step $delay after the release has not settled within 14 mV by the run's end"
      set claim = 0
    end
    if dip_mv > $worst_dip
      set worst_dip = $&dip_mv
    end
    if release_mv > $worst_release
      set worst_release = $&release_mv
    end
    if $previous > -1000
      let jump_mv = abs(dip_mv - $previous)
      if jump_mv > $worst_jump
        set worst_jump = $&jump_mv
      end
    end
    set previous = $&dip_mv
  end
end

* Take the largest dip, from rest or after a release
let undershoot_rest_mv = $figures[1]
let undershoot_restep_mv = $worst_dip
let restep_jump_mv = $worst_jump
let overshoot_grid_mv = $worst_release
let undershoot_mv = undershoot_rest_mv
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

* Print failing figures where VOUT does not regulate at rest or a re-step has not settled
let load_step_refused = 0
if $claim = 0
  let load_step_refused = 1
  let undershoot_mv = 1000
  let undershoot_restep_mv = 1000
  let overshoot_mv = 1000
  let settle_us = 1000
end
print load_step_refused undershoot_restep_mv restep_jump_mv overshoot_grid_mv
print undershoot_mv overshoot_mv settle_us

* Release from 10 mA in 1 us at 10 pF, once, in the run at 100 pF, with no row
*
* Print the ringing, peak to peak, from 2 us to 4 us after the release's edge begins, and how far VOUT falls below
* VREF after it, since the sink's own loop rings there if it is not compensated
if abs(cap_now - 100p) < 1p
  alter cload 10p
  alter @iload[pwl] = [ 0 10m 0.5u 10m 1.5u 0 6.5u 0 ]
  tran 1n 6.5u 0 2n
  meas tran ring_high max v(vout) from=2.5u to=4.5u
  meas tran ring_low min v(vout) from=2.5u to=4.5u
  meas tran release_low min v(vout) from=0.5u to=6.5u
  let release_10p_ring_mv = (ring_high - ring_low) * 1000
  let release_10p_below_mv = (v(vref)[0] - release_low) * 1000
  if release_10p_below_mv < 0
    let release_10p_below_mv = 0
  end
  print release_10p_ring_mv release_10p_below_mv
end
.endc
