* bias_tree bench

.param iref=0.7u vin_low=1.65 vin_high=1.95

* Integrate with Gear: the trapezoidal rule rang point to point by 0.5 % on the diodes' currents after settling
.option method=gear
.csparam supply_nominal={vdd}
.csparam iref_a={iref}
.csparam vin_low_v={vin_low}
.csparam vin_high_v={vin_high}

* Tree with every output held by one source through its own ammeter
Vin VIN 0 {vdd}
Iref 0 IREF dc {iref}
Xdut VIN 0 IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 bias_tree
Vsense0 OUT0 hold 0
Vsense1 OUT1 hold 0
Vsense2 OUT2 hold 0
Vsense3 OUT3 hold 0
Vsense4 OUT4 hold 0
Vsense5 OUT5 hold 0
Vsense6 OUT6 hold 0
Vsense7 OUT7 hold 0
Vhold hold 0 0.3

* Second tree, each output through 0.5 pF, 1 kOhm and 0.5 pF of wire into a copy of MB0
Vin_load VIN_LOAD 0 {vdd}
Iref_load 0 IREF_LOAD pwl(0 0 1u 0 2u {iref})
Xload VIN_LOAD 0 IREF_LOAD LOAD0 LOAD1 LOAD2 LOAD3 LOAD4 LOAD5 LOAD6 LOAD7 bias_tree
Cnear0 LOAD0 0 0.5p
Rwire0 LOAD0 far0 1k
Cfar0 far0 0 0.5p
Vdiode0 far0 diode0 0
Xdiode0 diode0 diode0 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear1 LOAD1 0 0.5p
Rwire1 LOAD1 far1 1k
Cfar1 far1 0 0.5p
Vdiode1 far1 diode1 0
Xdiode1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear2 LOAD2 0 0.5p
Rwire2 LOAD2 far2 1k
Cfar2 far2 0 0.5p
Vdiode2 far2 diode2 0
Xdiode2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear3 LOAD3 0 0.5p
Rwire3 LOAD3 far3 1k
Cfar3 far3 0 0.5p
Vdiode3 far3 diode3 0
Xdiode3 diode3 diode3 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear4 LOAD4 0 0.5p
Rwire4 LOAD4 far4 1k
Cfar4 far4 0 0.5p
Vdiode4 far4 diode4 0
Xdiode4 diode4 diode4 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear5 LOAD5 0 0.5p
Rwire5 LOAD5 far5 1k
Cfar5 far5 0 0.5p
Vdiode5 far5 diode5 0
Xdiode5 diode5 diode5 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear6 LOAD6 0 0.5p
Rwire6 LOAD6 far6 1k
Cfar6 far6 0 0.5p
Vdiode6 far6 diode6 0
Xdiode6 diode6 diode6 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}
Cnear7 LOAD7 0 0.5p
Rwire7 LOAD7 far7 1k
Cfar7 far7 0 0.5p
Vdiode7 far7 diode7 0
Xdiode7 diode7 diode7 0 0 sky130_fd_pr__nfet_01v8 w={mb0_w} l={mb0_l} m={mb0_fingers}

.control
set noaskquit

* Sweep the held outputs from 0.3 V to 1.0 V at the corner's supply; print each output's signed error at 1.0 V
alter vin dc = $&supply_nominal
dc vhold 0.3 1.0 0.05
let worst = 0
let overhead = -i(vin) - i(vsense0) - i(vsense1) - i(vsense2) - i(vsense3) - i(vsense4) - i(vsense5) - i(vsense6) - i(vsense7)
foreach output 0 1 2 3 4 5 6 7
  let signed = (i(vsense$output)[14] / iref_a - 1) * 100
  echo "output_error_1v_pct = $&signed"
  let error = vecmax(abs(i(vsense$output) / iref_a - 1))
  if error > worst
    let worst = error
  end
  let error_pct = error * 100
  echo "tree: output $output largest error $&error_pct %"
end
let ratio_error_pct = worst * 100
let overhead_ua = vecmax(overhead) * 1e6
print ratio_error_pct overhead_ua

* Sweep again at four supplies across the range, 15 points each, and take each output's spread over them
let span = vin_high_v - vin_low_v
let step = span / 3
dc vhold 0.3 1.0 0.05 vin $&vin_low_v $&vin_high_v $&step

* Take the span again, since the sweep's new plot no longer holds the first
let span = vin_high_v - vin_low_v
let worst_line = 0
foreach output 0 1 2 3 4 5 6 7
  let current = i(vsense$output)
  let high = current[0,14]
  let low = current[0,14]
  foreach first 15 30 45
    let last = $first + 14
    let part = current[$first,$&last]
    let high = high + (part - high) * (part gt high)
    let low = low + (part - low) * (part lt low)
  end
  let change = vecmax(high - low) / iref_a / span
  if change > worst_line
    let worst_line = change
  end
end
let line_pct_per_v = worst_line * 100

* Refuse a sweep that did not give four supplies of 15 points
if length(current) <> 60
  echo "tree: the supply sweep gave $&length(current) points, not 60, so no line sensitivity is claimed"
  let line_pct_per_v = 1000
end
print line_pct_per_v

* Step IREF into the loaded tree, and find when every output last left 1 % of its final value
tran 20n 101u 0 50n
let final_window = time ge 91u
let step_start = 1u
let last_outside = 0
let unsettled = 0
foreach output 0 1 2 3 4 5 6 7
  let current = i(vdiode$output)
  let final = mean(current * final_window) / mean(final_window)
  let drift = vecmax(abs(current - final) * final_window) / abs(final)
  if drift > 0.001
    let unsettled = 1
  end

  * Refuse an output that delivers under half its copy, or that stood above half of it before the step
  let before = vecmax(abs(current) * (time lt step_start))
  if final < 0.5 * iref_a
    echo "tree: output $output delivers under half of IREF after the step"
    let unsettled = 1
  end
  if before > 0.5 * final
    echo "tree: output $output stood above half its final current before the step"
    let unsettled = 1
  end
  let outside = abs(current - final) gt 0.01 * final
  let last = vecmax(time * outside)
  if last > last_outside
    let last_outside = last
  end
end
let settle_us = (last_outside - step_start) * 1e6

* Refuse a settling time where an output still moves in the last 10 us or did not follow the step
let settle_refused = unsettled
if settle_refused > 0
  echo "tree: an output moved by more than 0.1 % in the last 10 us or did not follow the step, so no settling time is claimed"
  let settle_us = 1000
end
print settle_refused settle_us
.endc
