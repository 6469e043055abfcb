* ldo sink kick for its ringing

.param ipush=20u cload=10p vref=1.4 stop=4u step=1n
.csparam kick_stop={stop}
.csparam kick_step={step}

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

* Regulator with FB on VOUT, a current pushed into VOUT and kicked by a tenth at 1 us, and its capacitor
Xdut VIN 0 VREF VOUT VOUT ldo
Ipush 0 VOUT dc {ipush} pulse({ipush} {1.1*ipush} 1u 10n 10n 1)
Cload VOUT 0 {cload}

.control
set noaskquit

* Kick, and write VOUT into the run folder
set stop = $&kick_stop
set step = $&kick_step
let first_step = kick_step / 10
set first_step = $&first_step
tran $first_step $stop 0 $step
wrdata sink_kick.txt v(vout)
let kick_points = length(time)
print kick_points
.endc
