* gridtrim-pga supply rejection from VDDA and input bias current at 0 dB
* normal operation, trim at mid-code
.include spice/pga_analog.spice
.include benches/fixture.spice
.param tap0=1

VSIG SIG VCMS dc 0 ac 1
RIN SIG VINS 1k
VBIAS VINS VIN 0

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
optran 1 1 1 0 10u 0

* current into VIN with VIN at VCM
op
strcmp failed $curplot const
if $failed = 0
  echo "no operating point, no figures printed"
  quit 1
end
let ib_na = i(vbias) * 1e9
echo "ib_na = $&ib_na"

* signal, then VDDA alone; benches/measure.py refers the second to the first
ac dec 1 1k 100k
strcmp failed $curplot const
if $failed = 0
  echo "signal sweep failed"
  quit 1
end
wrdata signal.txt v(vout) / v(sig, vcms)
alter @vsig[acmag] = 0
alter @vdda[acmag] = 1
ac dec 1 1k 100k
strcmp failed $curplot const
if $failed = 0
  echo "supply sweep failed"
  quit 1
end
wrdata supply.txt v(vout)
.endc
.end
