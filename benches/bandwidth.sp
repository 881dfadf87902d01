* gridtrim-pga closed-loop bandwidth at 24 dB into 5 pF
.include spice/pga_analog.spice
.include benches/fixture.spice
.param tap4=1

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k

.control
* Newton, gmin and source stepping all stall at slow_cold on the shifters'
* latches; a 50 us transient from zero finds the operating point.
optran 0 0 0 10n 50u 0
ac dec 40 1k 100meg
let gain_db = db(v(vout)/v(sig, vcms))
let flat = gain_db[0]
let corner_db = flat - 3
meas ac f3db when gain_db = corner_db fall = 1
let bw24_khz = f3db / 1000
echo "flat_db = $&flat"
echo "bw24_khz = $&bw24_khz"
.endc
.end
