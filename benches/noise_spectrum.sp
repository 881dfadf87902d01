* gridtrim-pga input noise spectrum at 24 dB, estimated from .noise
* The 1 kOhm source is kept noiseless, so the spectrum is the amplifier's own.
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
optran 1 1 1 0 10u 0

* the noise is referred through the gain, so check that first
ac lin 1 10k 10k
strcmp failed $curplot const
if $failed = 0
  echo "no operating point, no spectrum written"
  quit 1
end
let gain_db = db(v(vout)/v(sig, vcms))
echo "gain_10k_db = $&gain_db"
if abs(gain_db - 24) gt 0.2
  echo "gain at 10 kHz off 24 dB, no spectrum written"
  quit 1
end

noise v(vout) VSIG dec 10 10 10meg
setplot noise1
wrdata spectrum.txt inoise_spectrum
.endc
.end
