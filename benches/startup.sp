* ldo start-up bench

* Load, output capacitor and final reference
.param iload=0 cload=470p vref=1.4
.csparam supply={vdd}
.csparam reference_final={vref}

* Ramp VIN from 0, and raise VREF with VIN up to its final value
Vin VIN 0 pwl(0 0 10u {vdd})
Bref VREF 0 V = min(V(VIN), {vref})

* Regulator under test, FB at VOUT
* Sink iload from t = 0, which pulls VOUT below ground while VIN is still 0
Xdut VIN 0 VREF VOUT VOUT ldo
Iload VOUT 0 {iload}
Cload VOUT 0 {cload}

.control
set noaskquit

* Read the corner's supply and the band, 2 % of the final VREF
let top = supply
let band = 0.02 * reference_final
let reference_now = reference_final
set top_text = $&top
set band_text = $&band
set reference_text = $&reference_now

* Sweep VIN up from 0, each point starting from the last
* Fail the start-up row where the sweep stays in a second, zero-current state: t_up_us then prints 1000
echo "startup: DC sweep of VIN from 0 to $top_text V in 10 mV steps"
dc vin 0 $top_text 10m
let last = length(v(vin)) - 1
let dc_vout_error_mv = abs(v(vout)[last] - v(vref)[last]) * 1000
let dc_refused = 0
if dc_vout_error_mv > $band_text * 1000
  echo "startup: the DC sweep ends with VOUT outside the band, in the zero state"
  let dc_refused = 1
end
if abs(v(vin)[last] - $top_text) > 1m
  echo "startup: the DC sweep stops short of the corner's supply"
  let dc_refused = 1
end
set dc_error_text = $&dc_vout_error_mv
set dc_refused_text = $&dc_refused

* Ramp VIN in 10 us, then in 1 ms, each run long enough to show 100 us of settling
set ramps = ( 10e-6 1e-3 )
set stops = ( 300e-6 1.3e-3 )
set steps = ( 50e-9 100e-9 )
set times = ( )
set refusals = ( )
foreach run 1 2
  alter @vin[pwl] = [ 0 0 $ramps[$run] $top_text ]
  echo "startup: VIN ramps from 0 to $top_text V in $ramps[$run] s, run to $stops[$run] s"
  tran $steps[$run] $stops[$run] 0 $steps[$run]
  let t = time
  let distance = abs(v(vout) - v(vref))
  let outside = distance gt $band_text
  let index = vector(length(t))
  let final = length(t) - 1

  * Find the last time VOUT leaves the band, between two points
  let up_us = 0
  let refused = 0
  if outside[final] > 0
    echo "startup: VOUT is outside the band at the end of the run"
    let refused = 1
    let up_us = 1000
  else
    if vecmax(outside) > 0
      let last = vecmax(outside * index)
      let next = last + 1
      let fraction = (distance[last] - $band_text) / (distance[last] - distance[next])
      let up_us = (t[last] + fraction * (t[next] - t[last])) * 1e6
    end
  end
  echo "startup: VOUT stays in the band from $&up_us us"
  set times = ( $times $&up_us )
  set refusals = ( $refusals $&refused )

  * Take the highest VOUT above the final VREF on the 10 us ramp
  if $run = 1
    let startup_overshoot_mv = (vecmax(v(vout)) - $reference_text) * 1000
    if startup_overshoot_mv < 0
      let startup_overshoot_mv = 0
    end
    set overshoot_text = $&startup_overshoot_mv
  end
end

* Print a failing 1000 where the DC sweep finds the zero state, whatever the ramps did
let t_up_us = $times[1]
let t_up_1ms_us = $times[2]
let startup_refused = $refusals[1]
let startup_1ms_refused = $refusals[2]
let dc_refused = $dc_refused_text
if dc_refused > 0
  echo "startup: start-up times refused, the DC sweep finds the zero state"
  let t_up_us = 1000
  let t_up_1ms_us = 1000
end
let dc_vout_error_mv = $dc_error_text
let startup_overshoot_mv = $overshoot_text
print startup_refused startup_1ms_refused dc_refused dc_vout_error_mv startup_overshoot_mv
print t_up_us t_up_1ms_us
.endc
