* startup: bias cell from all-zero nodes, supply ramps of 1 us and 1 ms

.param tramp=1u
.option reltol=1e-4 method=gear

VDD VDDA 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Xbias VDDA 0 NB PB NC PC BIAS_OK bias

* the blocks the bias feeds in the amplifier, in their reset state: their
* gate area (the trim DAC's 128 sources on PB and PC) sets the start-up time
Xopamp VCMS OUT OUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
VCMS VCMS 0 1.5
Xtrimdac TRIML TRIMR 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA 0
+ 0 VDDA PB PC VDDA 0 trimdac
Xcomparator OUT VCMS 0 Q QB VDDA 0 NB PB comparator
CL OUT 0 5p

* one unit sink and one unit source, as the other blocks use them
XSINK sd NB 0 0 sg13_hv_nmos w=2u l=2u
XSINKC sdc NC sd 0 sg13_hv_nmos w=2u l=1u
VSINK VDDA sdc 0
XSRC sp PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XSRCC spc PC sp VDDA sg13_hv_pmos w=4u l=1u
VSRC spc 0 0

* top-level wire loads and the level shifter input
XWNB NB 0 cparasitic c=100f
XWPB PB 0 cparasitic c=100f
XWNC NC 0 cparasitic c=100f
XWPC PC 0 cparasitic c=100f
CLS BIAS_OK 0 10f

* With uic, ngspice starts nodes that have a nodeset from the nodeset value,
* so each of them is also given an initial condition of zero.
.ic v(NB)=0 v(PB)=0 v(NC)=0 v(PC)=0 v(xbias.A)=0 v(xbias.VB)=0 v(xbias.VREF)=0
+ v(xbias.X)=0 v(xbias.DL)=0 v(xbias.LOW)=0 v(BIAS_OK)=0
.nodeset v(NB)=0.7 v(PB)={vdd-0.8} v(NC)=1.1 v(PC)={vdd-1.3} v(xbias.A)=1.8 v(xbias.VB)=0.7
+ v(xbias.VREF)=1.1 v(xbias.X)=0 v(xbias.DL)=0 v(xbias.LOW)=0.3 v(BIAS_OK)={vdd}

.control
save v(VDDA) v(BIAS_OK) i(VSINK)

* both ramps
tran 10n 50u 0 20n uic
set ramp1 = $curplot
alterparam tramp=1m
reset
tran 0.1u 1.03m 0 0.1u uic
set ramp2 = $curplot

* conducting current, from an operating point pushed into the conducting state
reset
op
let ion = i(VSINK)
if ion < 0.2u
  echo bias does not conduct at its operating point
  let ion = 1
end
set ion = "$&ion"
set vfull = "$&v(VDDA)"

* A core that never starts, or a BIAS_OK that is not high at the end, gives
* 1000 us.
foreach ramp $ramp1 $ramp2
  setplot $ramp
  let err = abs(i(VSINK) / $ion - 1)
  let t90 = -1
  let tok = -1
  let tout = -1
  meas tran t90 when v(VDDA)=$vfull*0.9 rise=1 > /dev/null
  meas tran tok when v(BIAS_OK)=$vfull*0.5 rise=1 > /dev/null
  meas tran tout when err=0.05 cross=last > /dev/null
  let last = length(err) - 1
  let start_us = 1000
  if t90 > 0 & tok > 0 & err[last] < 0.05 & v(BIAS_OK)[last] > $vfull*0.5
    let start_us = 0
    if tout > t90
      let start_us = (tout - t90) * 1e6
    end
  end
  print start_us
end
.endc

.end
