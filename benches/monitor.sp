* monitor: rising and falling supply thresholds of BIAS_OK

* The supply is swept up from 2.3 V and down from 3.3 V in DC steps of 1 mV,
* each point solved from the one before, so each sweep stays on its branch
* of the hysteresis until that branch ends. Transient sweeps stopped at the
* comparator's flip in a few runs.
VDD VDDA 0 2.3
VDDD VDDD 0 {vddd}
Xbias VDDA 0 NB PB NC PC BOKH bias
Xdown BOKH VDDD 0 BIAS_OK lsdown
CW BOKH 0 10f

* one unit sink and one unit source on the bias lines
XSINK sd NB 0 0 sg13_hv_nmos w=2u l=2u
XSINKC sdc NC sd 0 sg13_hv_nmos w=2u l=1u
VSINK VDDA sdc 0
XSRC sp PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XSRCC spc PC sp VDDA sg13_hv_pmos w=4u l=1u
VSRC spc 0 0

* The first point of each sweep is solved from guesses of the running core
* and of the monitor's state at that end, because the core and the
* monitor's hysteresis both have more than one DC solution.
.param vstart=2.3 high=0
.nodeset v(xbias.a)=1.9 v(xbias.vb)=0.75 v(xbias.c1)=0.95 v(xbias.c2)=0.95
.nodeset v(xbias.e2)=0.05 v(nb)=0.75 v(nc)=1.1 v(xbias.x)=0
.nodeset v(pb)={vstart-0.9} v(pc)={vstart-1.2} v(xbias.dl)=0.1
.nodeset v(xbias.vref)=1.09 v(xbias.d)={0.39*vstart} v(xbias.e)={high*0.04}
.nodeset v(xbias.low)={(1-high)*vstart} v(xbias.ok)={high*vstart}
.nodeset v(xbias.okb)={(1-high)*vstart} v(bokh)={high*vstart}

.control
* self-heating off, as in the start-up bench
alterparam npn13g2 selft=0
reset
save v(VDDA) v(VDDD) v(BIAS_OK) i(VSINK)
dc VDD 2.3 3.3 1m
set up = $curplot
alterparam vstart=3.3
alterparam high=1
reset
dc VDD 3.3 2.3 -1m
set down = $curplot

* A sweep that fails to converge ends early. The core must conduct at 3.3 V
* in both sweeps, and BIAS_OK must be low at 2.3 V and high at 3.3 V.
let half = v(VDDD)[0] / 2
set half = "$&half"
foreach sweep $up $down
  setplot $sweep
  let last = length(v(VDDA)) - 1
  let first = v(VDDA)[0]
  let final = v(VDDA)[last]
  let sum = first + final
  let ion = abs(i(VSINK)[0])
  if first < final
    let ion = abs(i(VSINK)[last])
  end
  if last < 1000 | abs(sum - 5.6) > 1m | ion < 0.1u
    echo "Error: sweep from $&first V ended at $&final V with $&ion A in the unit sink"
    quit 1
  end
  let low = v(BIAS_OK)[0]
  let high = v(BIAS_OK)[last]
  if first > final
    let low = v(BIAS_OK)[last]
    let high = v(BIAS_OK)[0]
  end
  if low > $half | high < $half
    echo "Error: BIAS_OK is $&low V at 2.3 V and $&high V at 3.3 V of supply"
    quit 1
  end
end

setplot $up
meas dc rise_v when v(BIAS_OK)=$half rise=1 > /dev/null
set rise = "$&rise_v"
setplot $down
meas dc fall_v when v(BIAS_OK)=$half fall=1 > /dev/null
let rise_v = $rise
let hysteresis_mv = (rise_v - fall_v) * 1000
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
