* ldo supply rejection bench

.param iload=0 cload=10p vref=1.4 vin_low=1.65 vin_high=1.95
.csparam load_now={iload}

* Supplies and reference; VIN carries the AC stimulus, and a step across the supply range and back in the transient
Vin VIN 0 dc {vdd} ac 1 pwl(0 {vin_low} 2u {vin_low} 3u {vin_high} 12u {vin_high} 13u {vin_low} 22u {vin_low})
Vref VREF 0 {vref}

* Regulator under test, FB at VOUT, with its load
Xdut VIN 0 VREF VOUT VOUT ldo
Iload VOUT 0 dc {iload}
Cload VOUT 0 {cload}

* Replicas of M11, M8 and M8C at their terminal voltages, for VDSAT, in the flavour that the sizes file draws
Egate replica_gate 0 xdut.diode2 0 1
Edrain replica_drain 0 xdut.vo2 0 1
Xreplica replica_drain replica_gate 0 0 replica_m11
Egate8 replica8_gate 0 xdut.mirror 0 1
Edrain8 replica8_drain 0 xdut.vo1_low 0 1
Xreplica8 replica8_drain replica8_gate 0 0 replica_m8
Egate8c replica8c_gate 0 xdut.vbn 0 1
Edrain8c replica8c_drain 0 xdut.vo1 0 1
Esource8c replica8c_source 0 xdut.vo1_low 0 1
Xreplica8c replica8c_drain replica8c_gate replica8c_source 0 replica_m8c

.control
set noaskquit
set regulates = 1

* Check the operating point as the stability bench does
op
let error_mv = (v(vout) - v(vref)) * 1000
let vo2_v = v(xdut.vo2)
let vdsat_m11_v = $vdsat_m11
let vds_m8_v = v(xdut.vo1_low)
let vdsat_m8_v = $vdsat_m8
let vds_m8c_v = v(xdut.vo1) - v(xdut.vo1_low)
let vdsat_m8c_v = $vdsat_m8c
print error_mv vo2_v vdsat_m11_v vds_m8_v vdsat_m8_v vds_m8c_v vdsat_m8c_v
if abs(error_mv) > 20
  echo "psrr: no rejection claimed, VOUT is off VREF by more than 20 mV"
  set regulates = 0
end
if vo2_v < vdsat_m11_v
  echo "psrr: no rejection claimed, M11 is below its VDSAT"
  set regulates = 0
end
if vds_m8_v < vdsat_m8_v
  echo "psrr: no rejection claimed, M8 is below its VDSAT"
  set regulates = 0
end
if vds_m8c_v < vdsat_m8c_v
  echo "psrr: no rejection claimed, the cascode M8C is below its VDSAT"
  set regulates = 0
end

* Sweep at the bench's capacitor, then at 470 pF
foreach cap 10p 470p
  alter cload $cap
  ac dec 40 10 10meg

  * Attenuate from VIN to VOUT as a positive dB figure
  let attenuation = -db(v(vout) / v(vin))
  let hertz = real(frequency)
  meas ac psrr_1k find attenuation at=1e3
  meas ac psrr_10k find attenuation at=1e4
  meas ac psrr_100k find attenuation at=1e5

  * Find the least attenuation and its frequency
  let least = attenuation[0]
  let least_hz = hertz[0]
  let index = 1
  while index < length(attenuation)
    if attenuation[index] < least
      let least = attenuation[index]
      let least_hz = hertz[index]
    end
    let index = index + 1
  end
  echo "psrr: at $cap, least attenuation $&least dB at $&least_hz Hz"
  set found_$cap = ( $&psrr_1k $&psrr_10k $&psrr_100k $&least $&least_hz )
end

* Name the figures of each capacitor
let psrr_1k_db = $found_10p[1]
let psrr_10k_db = $found_10p[2]
let psrr_100k_db = $found_10p[3]
let psrr_least_db = $found_10p[4]
let psrr_least_hz = $found_10p[5]
let psrr_1k_470p_db = $found_470p[1]
let psrr_10k_470p_db = $found_470p[2]
let psrr_100k_470p_db = $found_470p[3]
let psrr_least_470p_db = $found_470p[4]
let psrr_least_470p_hz = $found_470p[5]

* Print a failing figure where the point does not regulate
let psrr_refused = 0
if $regulates = 0
  let psrr_refused = 1
  let psrr_10k_db = -1000
  let psrr_10k_470p_db = -1000
end
print psrr_refused
print psrr_1k_db psrr_10k_db psrr_100k_db psrr_least_db psrr_least_hz
print psrr_1k_470p_db psrr_10k_470p_db psrr_100k_470p_db psrr_least_470p_db psrr_least_470p_hz

* Step VIN across the supply range in 1 us, up from its low end and back, at no load and the bench's capacitor, with a 2 ns time
* step; print how far VOUT moves from where it sat before each edge, without a row
if load_now = 0
  alter cload 10p
  tran 1n 22u 0 2n
  meas tran line_low_before find v(vout) at=2u
  meas tran line_high max v(vout) from=2u to=12u
  meas tran line_high_before find v(vout) at=12u
  meas tran line_low min v(vout) from=12u to=22u
  let line_step_up_mv = (line_high - line_low_before) * 1000
  let line_step_down_mv = (line_high_before - line_low) * 1000
  print line_step_up_mv line_step_down_mv
end
.endc
