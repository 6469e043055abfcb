* ldo sink loop bench

.param ipush=20u cload=10p vref=1.4
.csparam push_now={ipush}
.csparam cap_now={cload}

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

* Regulator under test, a current pushed into VOUT and kicked by a tenth at 1 us, and its capacitor
Xdut VIN 0 VREF FB VOUT ldo
Ipush 0 VOUT dc {ipush} pulse({ipush} {1.1*ipush} 1u 10n 10n 1)
Cload VOUT 0 {cload}

* Probe: V(FB) - V(VOUT) and a current into FB
Vprobe FB VOUT dc 0 ac 0
Iprobe 0 FB dc 0 ac 0

* Replicas of one MKS finger, one MP finger and the bleeder at their terminal voltages, for their currents
Esinkgate sink_replica_gate 0 xdut.sink_gate 0 1
Esinkdrain sink_replica_supply 0 VOUT 0 1
Vsinkmeter sink_replica_supply sink_replica_drain dc 0
Xsinkreplica sink_replica_drain sink_replica_gate 0 0 replica_mks
Epassgate pass_replica_gate 0 xdut.vo2 0 1
Epasssource pass_replica_supply 0 VIN 0 1
Vpassmeter pass_replica_supply pass_replica_source dc 0
Epassdrain pass_replica_drain 0 VOUT 0 1
Xpassreplica pass_replica_drain pass_replica_gate pass_replica_source pass_replica_supply replica_mp
Ebleeder bleeder_replica_supply 0 VOUT 0 1
Vbleedermeter bleeder_replica_supply bleeder_replica_top dc 0
Xbleederreplica bleeder_replica_top 0 replica_rb

.control
set noaskquit
set claim = 1

* Check that the sink holds VOUT, not the main loop
*
* The sink must carry half the pushed current or more, so that VOUT sits above its threshold, and the pass device
* no more than the bleeder's current, since otherwise the probe at FB reads the main loop
op
let vout_above_mv = (v(vout) - v(vref)) * 1000
let sink_ua = i(vsinkmeter) * $mks_fingers * 1e6
let pass_ua = i(vpassmeter) * $mp_fingers * 1e6
let bleeder_ua = i(vbleedermeter) * 1e6
let push_ua = push_now * 1e6
print vout_above_mv sink_ua pass_ua bleeder_ua push_ua
if sink_ua < push_ua / 2
  echo "sink_loop: no margin claimed, the sink carries less than half the pushed current, so VOUT is not above its threshold"
  set claim = 0
end
if pass_ua > bleeder_ua
  echo "sink_loop: no margin claimed, the pass device carries more than the bleeder's current"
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
wrdata sink_loop_gain.txt mag ph
let sink_loop_gain_db = mag[0]
print sink_loop_gain_db
if abs(ph[0]) > 90
  echo "sink_loop: no margin claimed, the loop is not negative feedback at the bottom of the sweep"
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
  echo "sink_loop: no margin claimed, the loop never crosses 0 dB"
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
  echo "sink_loop: the phase never reaches -180 deg, gain margin is the attenuation at the top of the sweep"
  let gm_measured = -mag[top]
end

* Kick the pushed current by a tenth for 6 cycles of fc and check that the ringing decays to a tenth
*
* As in the stability bench: the ringing over cycles 4 to 6 must stay under a tenth of the first swing over cycles
* 0 to 2, with a time step of a twentieth of a cycle of fc, 50 ns at most. Then look for fast ringing over 200 ns
* from 2.8 us after the kick, as the stability bench does, in a second run at 2 ns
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
  if $claim = 0
    echo "sink_loop: kick skipped, no margin is claimed already"
  else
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
      echo "sink_loop: no margin claimed, the kick moved VOUT by less than 1 uV"
      set claim = 0
    end
    echo "sink_loop: the kick rings on at $&ring_ratio of its first swing"
    if ring_ratio > 0.1
      echo "sink_loop: no margin claimed, the kick fails to decay to a tenth in 6 cycles of fc"
      set claim = 0
    end
    let sink_ring_ratio = ring_ratio
    print sink_ring_ratio
  end

  * Kick again for 3 us at 2 ns and look for fast ringing 2.8 us to 3 us after the kick
  if $claim = 1
    set swing_text = $&early_swing
    tran 0.5n 4u 0 2n
    meas tran fast_start find v(vout) at=3.8u
    meas tran fast_end find v(vout) at=4u
    let fast_window = (time ge 3.8u) * (time le 4u)
    let fast_line = fast_start + (fast_end - fast_start) * (time - 3.8u) / 0.2u
    let fast_residual = (v(vout) - fast_line) * fast_window
    let sink_fast_ratio = (vecmax(fast_residual) - vecmin(fast_residual)) / $swing_text
    print sink_fast_ratio
    if sink_fast_ratio > 0.1
      echo "sink_loop: no margin claimed, the kick rings on above 5 MHz at more than a tenth of its first swing"
      set claim = 0
    end
  end
end

* Print the figures once, with a refusal flag beside them
let sink_pm_deg = 0
let sink_gm_db = 0
let sink_refused = 1
if $claim = 1
  let sink_pm_deg = ac2.pm_measured
  let sink_gm_db = ac2.gm_measured
  let sink_refused = 0
end
let sink_fc_hz = ac2.fc_hz
print sink_refused
print sink_pm_deg sink_gm_db sink_fc_hz
.endc
