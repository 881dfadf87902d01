* gridtrim-pga input noise at 10 kHz and 24 dB, estimated from .noise
* The 1 kOhm source is kept noiseless, so the figure is the amplifier's own.
.include spice/pga_analog.spice
.include benches/fixture.spice
.param tap4=1

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k noisy=0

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

* the noise is referred through the gain, so check that first
ac lin 1 10k 10k
strcmp failed $curplot const
if $failed = 0
  option pivrel=0.1
  ac lin 1 10k 10k
  option pivrel=1e-2
end
strcmp failed $curplot const
if $failed = 0
  option gmin=1e-14 pivrel=1e-3
  ac lin 1 10k 10k
  option gmin=1e-15 pivrel=1e-2
end
let gain_db = db(v(vout)/v(sig, vcms))
echo "gain_10k_db = $&gain_db"
if abs(gain_db - 24) lt 0.2
  * every device's density too, which benches/noise_parts.py splits by block
  noise v(vout) VSIG lin 1 10k 10k 1
  setplot noise1
  let en_nv = inoise_spectrum * 1e9
  echo "en_nv = $&en_nv"
  set filetype=ascii
  write noise_parts.raw
else
  echo "gain at 10 kHz off 24 dB, no noise printed"
end
.endc
.end
