* ldo quiescent current bench

.param vref=1.4

* Supplies and reference
Vin VIN 0 {vdd}
Vref VREF 0 {vref}

* Regulator under test at no load, FB at VOUT
Xdut VIN 0 VREF VOUT VOUT ldo

.control
set noaskquit
op

* Take the current drawn from VIN, negative where current is fed back
let iq_ua = -i(vin) * 1e6
let vout_v = v(vout)
let error_mv = (v(vout) - v(vref)) * 1000
print vout_v error_mv

* Claim the current only where VOUT regulates, 20 mV from VREF at most
let iq_refused = 0
if abs(error_mv) > 20
  echo "quiescent: no current claimed, VOUT is off VREF by more than 20 mV at no load"
  let iq_refused = 1
  let iq_ua = 1000
end
print iq_refused
print iq_ua
.endc
