* ldo stability bench

.param iload=0 cload=10p vref=1.4
.csparam load_now={iload}
.csparam cap_now={cload}

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

* Regulator under test, its load and a 10 uA kick at 1 us
Xdut VIN 0 VREF FB VOUT ldo
Iload VOUT 0 dc {iload} pulse({iload} {iload+10u} 1u 10n 10n 1)
Cload VOUT 0 {cload}

* Probe: V(FB) - V(VOUT) and a current into FB
Vprobe FB VOUT dc 0 ac 0
Iprobe 0 FB dc 0 ac 0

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
set claim = 1

* Check the operating point, 20 mV from VREF at most
op
let op_error_mv = abs(v(vout) - v(vref)) * 1000
let vo2_v = v(xdut.vo2)
let vdsat_m11_v = $vdsat_m11
print op_error_mv vo2_v vdsat_m11_v
if op_error_mv > 20
  echo "stability: no margin claimed, VOUT is off VREF by more than 20 mV"
  set claim = 0
end
if vo2_v < vdsat_m11_v
  echo "stability: no margin claimed, M11 is below its VDSAT"
  set claim = 0
end

* Check the mirror M8 and its cascode M8C
let vds_m8_v = v(xdut.vo1_low)
let vdsat_m8_v = $vdsat_m8
let vds_m8c_v = v(xdut.vo1) - v(xdut.vo1_low)
let vdsat_m8c_v = $vdsat_m8c
print vds_m8_v vdsat_m8_v vds_m8c_v vdsat_m8c_v
if vds_m8_v < vdsat_m8_v
  echo "stability: no margin claimed, M8 is below its VDSAT"
  set claim = 0
end
if vds_m8c_v < vdsat_m8c_v
  echo "stability: no margin claimed, the cascode M8C is below its VDSAT"
  set claim = 0
end

* Inject voltage, then current
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 0.01 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 0.01 1e9

* Combine the runs as Middlebrook and Tian do
* Flip i(vprobe), which ngspice counts from FB through the source to VOUT
let tv = -ac1.v(vout) / ac1.v(fb)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
let top = length(mag) - 1

* Write the loop-gain curve into the run folder: frequency, dB, degrees
let curve_hz = real(frequency)
wrdata loop_gain.txt mag ph
let loop_gain_db = mag[0]
print loop_gain_db
if abs(ph[0]) > 90
  echo "stability: no margin claimed, the loop is not negative feedback at the bottom of the sweep"
  set claim = 0
end

* Find the crossover
set crossed = 0
if mag[0] > 0
  if vecmin(mag) < 0
    set crossed = 1
  end
end
if $crossed = 0
  echo "stability: no margin claimed, the loop never crosses 0 dB"
  set claim = 0
  let fc_hz = 0
  let pm_measured = 0
else
  meas ac fc_found when mag=0 fall=1
  meas ac ph_at_fc find ph when mag=0 fall=1
  let fc_hz = fc_found
  let pm_measured = 180 + ph_at_fc
end

* Find the gain margin, or the attenuation at the top of the sweep
if vecmin(ph) < -180
  meas ac mag_at_180 find mag when ph=-180 cross=1
  let gm_measured = -mag_at_180
else
  echo "stability: the phase never reaches -180 deg, gain margin is the attenuation at the top of the sweep"
  let gm_measured = -mag[top]
end

* Choose the kicks: this point, the loads between grid points nearest it, and 100 pF nearest 470 pF
set loads = ( $&load_now )
if load_now < 1u
  set loads = ( $&load_now 10u )
end
if load_now > 50u
  if load_now < 200u
    set loads = ( $&load_now 30u 300u )
  end
end
if load_now > 500u
  if load_now < 2m
    set loads = ( $&load_now 3m )
  end
end
set caps = ( $&cap_now )
if cap_now > 200p
  if cap_now < 700p
    set caps = ( $&cap_now 100p )
  end
end

* Kick each for 6 cycles of fc and check that the ringing decays to a tenth
*
* The ringing over cycles 4 to 6 must stay under a tenth of the first swing over cycles 0 to 2; a loop with 45
* degrees of margin has decayed far below that within 2 cycles, and a ring that keeps 0.9 of itself a cycle fails
* it. The time step is a twentieth of a cycle of fc, 50 ns at most.
*
* Then kick again for 3 us with a time step of 2 ns, so that ringing at 15 MHz to 25 MHz is seen (finding R18):
* over 200 ns from 2.8 us after the kick, VOUT less the line through the window's ends must stay under a tenth of
* the first swing. A ring that a local loop at 20 MHz keeps for 60 of its cycles fails that; fc's own response is
* nearly a line over 200 ns where fc is near 100 kHz, as here. Six cycles of fc at 2 ns took about 50 s a point on
* the extracted cell
if $crossed = 1
  let period = 1 / fc_hz
  let t_early = 1u + 2 * period
  let t_middle = 1u + 4 * period
  let t_stop = 1u + 6 * period
  let t_step = period / 200
  let t_max = period / 20
  if t_max > 50n
    let t_max = 50n
  end
  set t_stop = $&t_stop
  set t_early = $&t_early
  set t_middle = $&t_middle
  set t_step = $&t_step
  set t_max = $&t_max
  set worst_ring = 0
  set worst_fast_ring = 0
  foreach cap $caps
    foreach load $loads

      * Skip the remaining kicks once a margin is refused; an oscillating loop makes each kick slow
      if $claim = 0
        echo "stability: kick at $load and $cap skipped, no margin is claimed already"
      else
        let high = $load + 10u
        alter @iload[pulse] = [ $load $&high 1u 10n 10n 1 ]
        alter cload $cap
        tran $t_step $t_stop 0 $t_max

        * Compare the ringing over cycles 4 to 6 with the first swing about where it ends
        meas tran early_high max v(vout) from=1u to=$t_early
        meas tran early_low min v(vout) from=1u to=$t_early
        meas tran late_high max v(vout) from=$t_middle to=$t_stop
        meas tran late_low min v(vout) from=$t_middle to=$t_stop
        let settled_at = (late_high + late_low) / 2
        let early_swing = abs(early_high - settled_at)
        if abs(early_low - settled_at) > early_swing
          let early_swing = abs(early_low - settled_at)
        end
        let ring_ratio = 1
        if early_swing > 1u
          let ring_ratio = (late_high - late_low) / early_swing
        else
          echo "stability: no margin claimed, a kick at $load and $cap moved VOUT by less than 1 uV"
          set claim = 0
        end
        echo "stability: kick at $load and $cap rings on at $&ring_ratio of its first swing"
        if ring_ratio > $worst_ring
          set worst_ring = $&ring_ratio
        end
        if ring_ratio > 0.1
          echo "stability: no margin claimed, the kick at $load and $cap fails to decay to a tenth in 6 cycles of fc"
          set claim = 0
        end
      end

      * Kick again with a 2 ns time step and look for fast ringing 2.8 us to 3 us after the kick
      if $claim = 1
        set swing_text = $&early_swing
        tran 0.5n 4u 0 2n
        meas tran fast_start find v(vout) at=3.8u
        meas tran fast_end find v(vout) at=4u
        let fast_window = (time ge 3.8u) * (time le 4u)
        let fast_line = fast_start + (fast_end - fast_start) * (time - 3.8u) / 0.2u
        let fast_residual = (v(vout) - fast_line) * fast_window
        let fast_ratio = (vecmax(fast_residual) - vecmin(fast_residual)) / $swing_text
        echo "stability: kick at $load and $cap rings on fast at $&fast_ratio of its first swing"
        if fast_ratio > $worst_fast_ring
          set worst_fast_ring = $&fast_ratio
        end
        if fast_ratio > 0.1
          echo "stability: no margin claimed, the kick at $load and $cap rings on above 5 MHz at more than a tenth of its first swing"
          set claim = 0
        end
      end
    end
  end
  let ring_ratio_worst = $worst_ring
  let fast_ring_worst = $worst_fast_ring
  let kick_cycles = 6
  print ring_ratio_worst fast_ring_worst kick_cycles
end

* Print the figures once, with a refusal flag beside them
let pm_deg = 0
let gm_db = 0
let pm_refused = 1
if $claim = 1
  let pm_deg = ac2.pm_measured
  let gm_db = ac2.gm_measured
  let pm_refused = 0
end
let fc_hz = ac2.fc_hz
print pm_refused
print pm_deg gm_db fc_hz
.endc
