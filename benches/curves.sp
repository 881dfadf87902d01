* gridtrim-pga closed-loop response at each gain setting, for the datasheet
.include spice/pga_analog.spice
.include benches/fixture.spice

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k

.control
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
  ac dec 20 1k 100meg
  let gain_db = db(v(vout)/v(sig, vcms))
  let flat_db = gain_db[0]
  echo "flat_db = $&flat_db"
  if setting = 0
    wrdata curve0.txt gain_db
  end
  if setting = 1
    wrdata curve1.txt gain_db
  end
  if setting = 2
    wrdata curve2.txt gain_db
  end
  if setting = 3
    wrdata curve3.txt gain_db
  end
  if setting = 4
    wrdata curve4.txt gain_db
  end
  destroy $curplot
  let setting = setting + 1
end
.endc
.end
