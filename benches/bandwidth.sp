* gridtrim-pga closed-loop bandwidth at 24 dB into 5 pF
.include spice/pga_analog.spice
.include benches/fixture.spice
.param tap4=1

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
* The DC solution fails now and then under mismatch, and ngspice's transient
* fallback leaves an unsettled state (Design failures, "AC operating point
* from a transient"). The fallback is off, and a failed analysis is run again
* with other pivoting and gmin. A third failure leaves the figure empty.
optran 1 1 1 0 10u 0
ac dec 40 1k 100meg
strcmp failed $curplot const
if $failed = 0
  option pivrel=0.1
  ac dec 40 1k 100meg
  option pivrel=1e-2
end
strcmp failed $curplot const
if $failed = 0
  option gmin=1e-14 pivrel=1e-3
  ac dec 40 1k 100meg
  option gmin=1e-15 pivrel=1e-2
end
let gain_db = db(v(vout)/v(sig, vcms))
let flat = gain_db[0]
let corner_db = flat - 3
meas ac f3db when gain_db = corner_db fall = 1
let bw24_khz = f3db / 1000
echo "flat_db = $&flat"

* an operating point off its conducting state has given plausible-looking
* curves, so the bandwidth is printed only where the flat gain is 24 dB
if abs(flat - 24) lt 0.2
  echo "bw24_khz = $&bw24_khz"
else
  echo "flat gain off 24 dB, no bandwidth printed"
end
.endc
.end
