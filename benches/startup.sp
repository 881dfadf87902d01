* startup: bias cell from all-zero nodes, supply ramps of 1 us and 1 ms

.param tramp=1u
* trtol=1: with the default truncation tolerance the 1 us ramp stopped now and
* then near 2.6 V at -40 C and 3.6 V, while the unbiased op amp's output
* slewed up with VCM; a tighter step control lets it through
.option reltol=1e-4 method=gear trtol=1

VDD VDDA 0 PWL(0 0 {tramp} {vdd})
Xbias VDDA 0 NB PB NC PC BIAS_OK bias

* the blocks the bias feeds in the amplifier, in their reset state: their
* gate area (the trim DAC's 128 sources on PB and PC) sets the start-up time
Xopamp VCMS OUT OUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
* VCM comes from a stage on the same supply, so it rises with VDDA
VCMS VCMS 0 PWL(0 0 {tramp} 1.5)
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

* Each ramp starts from the operating point at zero supply, where every node
* is at zero, rather than from uic: with uic the 1 ms ramp stopped at its
* first step at fast_hot (Design failures, "Ramps from zero that stop").

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
save v(VDDA) v(BIAS_OK) i(VSINK)

* Both ramps. A transient that stops leaves a short plot and the script
* goes on, so a ramp that ends early fails the run here.
tran 10n 50u 0 20n
set ramp1 = $curplot
let tend = time[length(time) - 1]
if tend < 49.9u
  echo "Error: the 1 us ramp stopped at $&tend s"
  quit 1
end
alterparam tramp=1m
reset
* 0.5 us steps on the 1 ms ramp: the start-up there is over long before the
* supply passes 90%, and 0.1 us gave the same figures at three times the time
tran 0.5u 1.03m 0 0.5u
set ramp2 = $curplot
let tend = time[length(time) - 1]
if tend < 1.029m
  echo "Error: the 1 ms ramp stopped at $&tend s"
  quit 1
end

* Each ramp is judged against its own conducting current and full supply,
* taken at its own end. A core that never starts, or a BIAS_OK that is not
* high at the end, gives 1000 us.
foreach ramp $ramp1 $ramp2
  setplot $ramp
  let last = length(v(VDDA)) - 1
  let ion = i(VSINK)[last]
  let vfull = v(VDDA)[last]
  set vfull = "$&vfull"
  let t90 = -1
  let tok = -1
  let tout = -1
  let start_us = 1000
  if ion >= 0.2u
    let err = abs(i(VSINK) / ion - 1)
    meas tran t90 when v(VDDA)=$vfull*0.9 rise=1 > /dev/null
    meas tran tok when v(BIAS_OK)=$vfull*0.5 rise=1 > /dev/null
    meas tran tout when err=0.05 cross=last > /dev/null
    if t90 > 0 & tok > 0 & err[last] < 0.05 & v(BIAS_OK)[last] > $vfull*0.5
      let start_us = 0
      if tout > t90
        let start_us = (tout - t90) * 1e6
      end
    end
  else
    echo bias does not conduct at the end of the ramp
  end
  print start_us
end
.endc

.end
