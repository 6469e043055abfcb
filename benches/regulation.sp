* ldo regulation bench

.param vref=1.4 vin_low=1.65 vin_high=1.95
.csparam supply_nominal={vdd}
.csparam vin_low_v={vin_low}
.csparam vin_high_v={vin_high}

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

* Regulator under test, FB at VOUT, with a DC load
Xdut VIN 0 VREF VOUT VOUT ldo
Iload VOUT 0 dc 0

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

* List the points: no load and full load at the corner's supply, then full load at both ends of the supply range
let supply_now = supply_nominal
set supplies = ( $&supply_now $&supply_now $&vin_low_v $&vin_high_v )
set loads = ( 0 10m 10m 10m )
set errors = ( )
set held = ( )

* Solve each point and check that it regulates
foreach point 1 2 3 4
  alter vin dc = $supplies[$point]
  alter iload dc = $loads[$point]
  op
  let error_mv = (v(vout) - v(vref)) * 1000
  let vo2_v = v(xdut.vo2)
  let vdsat_m11_v = $vdsat_m11
  let vds_m8_v = v(xdut.vo1_low)
  let vdsat_m8_v = $vdsat_m8
  let vds_m8c_v = v(xdut.vo1) - v(xdut.vo1_low)
  let vdsat_m8c_v = $vdsat_m8c
  echo "regulation: point $point at $supplies[$point] V and $loads[$point] A"
  print error_mv vo2_v vdsat_m11_v vds_m8_v vdsat_m8_v vds_m8c_v vdsat_m8c_v
  set regulates = 1
  if abs(error_mv) > 20
    echo "regulation: point $point does not regulate, VOUT is off VREF by more than 20 mV"
    set regulates = 0
  end
  if vo2_v < vdsat_m11_v
    echo "regulation: point $point does not regulate, M11 is below its VDSAT"
    set regulates = 0
  end
  if vds_m8_v < vdsat_m8_v
    echo "regulation: point $point does not regulate, M8 is below its VDSAT"
    set regulates = 0
  end
  if vds_m8c_v < vdsat_m8c_v
    echo "regulation: point $point does not regulate, the cascode M8C is below its VDSAT"
    set regulates = 0
  end
  set errors = ( $errors $&error_mv )
  set held = ( $held $regulates )
end

* Read the errors back from the list, in mV
let error_empty = $errors[1]
let error_full = $errors[2]
let error_low = $errors[3]
let error_high = $errors[4]

* Take each figure as a magnitude
let load_reg_mv_per_ma = abs(error_empty - error_full) / 10
let line_reg_mv_per_v = abs(error_high - error_low) / (vin_high_v - vin_low_v)
let vout_error_mv = abs(error_empty)
if abs(error_full) > vout_error_mv
  let vout_error_mv = abs(error_full)
end

* Print a failing 1000 where a point that a figure reads does not regulate
set refused = 0
if $held[1] = 0
  set refused = 1
end
if $held[2] = 0
  set refused = 1
end
if $refused = 1
  echo "regulation: load regulation and output error refused, a point at the corner's supply does not regulate"
  let load_reg_mv_per_ma = 1000
  let vout_error_mv = 1000
end
set refused_line = 0
if $held[3] = 0
  set refused_line = 1
end
if $held[4] = 0
  set refused_line = 1
end
if $refused_line = 1
  echo "regulation: line regulation refused, a point at either end of the supply range does not regulate"
  let line_reg_mv_per_v = 1000
end
let load_reg_refused = $refused
let line_reg_refused = $refused_line
print load_reg_refused line_reg_refused
print load_reg_mv_per_ma line_reg_mv_per_v vout_error_mv
.endc
