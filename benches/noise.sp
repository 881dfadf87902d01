* gridtrim-pga input noise at 10 kHz and 24 dB, estimated from .noise
* The 1 kOhm source is kept noiseless, so the figure is the amplifier's own.
.include spice/pga_analog.spice
.include benches/fixture.spice
.param tap4=1

VSIG SIG VCMS dc 0 ac 1
RIN SIG VIN 1k noisy=0

.control
* Newton, gmin and source stepping all stall at slow_cold on the shifters'
* latches; a 50 us transient from zero finds the operating point.
optran 0 0 0 10n 50u 0
noise v(vout) VSIG lin 1 10k 10k
setplot noise1
let en_nv = inoise_spectrum * 1e9
echo "en_nv = $&en_nv"
.endc
.end
