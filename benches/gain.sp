* gridtrim-pga gain error at 1 kHz, each of the five settings
.include spice/pga_analog.spice
.include benches/fixture.spice

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k

.control
* Newton, gmin and source stepping all stall at slow_cold on the shifters'
* latches; a 50 us transient from zero finds the operating point.
optran 0 0 0 10n 50u 0
let nominal = vector(5) * 6
let setting = 0
while setting < 5
  alterparam tap0 = 0
  alterparam tap1 = 0
  alterparam tap2 = 0
  alterparam tap3 = 0
  alterparam tap4 = 0
  if setting = 0
    alterparam tap0 = 1
  end
  if setting = 1
    alterparam tap1 = 1
  end
  if setting = 2
    alterparam tap2 = 1
  end
  if setting = 3
    alterparam tap3 = 1
  end
  if setting = 4
    alterparam tap4 = 1
  end
  reset
  ac lin 1 1k 1k
  let gain_db = db(v(vout)/v(sig, vcms))
  let target = nominal[setting]
  let error_now = abs(gain_db - target)
  echo "setting_db = $&target"
  echo "error_db = $&error_now"
  let setting = setting + 1
end
.endc
.end
