* gridtrim-pga op amp alone, loop gain in unity feedback into 5 pF
.include spice/bias.spice

* the ramps serve only the transient that settles the circuit from zero; VCM
* comes from a stage on the same supply and rises with it
VDDA VDDA 0 dc {vdd} pwl(0 0 1u {vdd})
VCMS VCMS 0 dc 1.5 pwl(0 0 1u 1.5)
RCM VCMS INP 10
CL OUT 0 5p

Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN OUT VDDA 0 NB PB NC PC TRIML TRIMR opamp

* loop broken at INN
VBREAK INN OUT dc 0 ac 1

* Starting guesses for the DC solution, set below to every node voltage at the
* end of a transient from zero. Gmin and source stepping alone land on the
* bias cell's zero-current state, or on a second state of the follower with
* OUT at VDDA and the INN devices saturated.
.param ns_pb=0 ns_pc=0 ns_nb=0 ns_nc=0 ns_bokh=0 ns_out=0 ns_inn=0 ns_triml=0 ns_trimr=0
.param ns_b_a=0 ns_b_d=0 ns_b_dl=0 ns_b_e=0 ns_b_low=0 ns_b_ok=0 ns_b_okb=0 ns_b_vb=0
.param ns_b_vref=0 ns_b_x=0 ns_b_a1=0 ns_b_b1=0 ns_b_c1=0 ns_b_c2=0 ns_b_ct=0
.param ns_b_e2=0 ns_b_g1=0 ns_b_g2=0 ns_b_o1=0 ns_b_su1=0 ns_b_su2=0 ns_b_vc1=0
.param ns_b_vc2=0 ns_b_vn1=0 ns_b_vn2=0 ns_b_vp1=0 ns_b_vp2=0 ns_b_vr1=0 ns_a_e=0
.param ns_a_cp=0 ns_a_cn=0 ns_a_ng=0 ns_a_vg=0 ns_a_y=0 ns_a_sn=0 ns_a_sp=0 ns_a_vbn=0
.param ns_a_vbp=0 ns_a_p1=0 ns_a_n1=0 ns_a_zn=0 ns_a_zp=0 ns_a_ns=0 ns_a_sr=0
.nodeset v(pb)={ns_pb} v(pc)={ns_pc} v(nb)={ns_nb} v(nc)={ns_nc} v(bokh)={ns_bokh}
.nodeset v(out)={ns_out} v(inn)={ns_inn} v(triml)={ns_triml} v(trimr)={ns_trimr}
.nodeset v(xbias.a)={ns_b_a} v(xbias.d)={ns_b_d} v(xbias.dl)={ns_b_dl}
.nodeset v(xbias.e)={ns_b_e} v(xbias.low)={ns_b_low} v(xbias.ok)={ns_b_ok}
.nodeset v(xbias.okb)={ns_b_okb} v(xbias.vb)={ns_b_vb} v(xbias.vref)={ns_b_vref}
.nodeset v(xbias.x)={ns_b_x} v(xbias.a1)={ns_b_a1} v(xbias.b1)={ns_b_b1}
.nodeset v(xbias.c1)={ns_b_c1} v(xbias.c2)={ns_b_c2} v(xbias.ct)={ns_b_ct}
.nodeset v(xbias.e2)={ns_b_e2} v(xbias.g1)={ns_b_g1}
.nodeset v(xbias.g2)={ns_b_g2} v(xbias.o1)={ns_b_o1} v(xbias.su1)={ns_b_su1}
.nodeset v(xbias.su2)={ns_b_su2} v(xbias.vc1)={ns_b_vc1} v(xbias.vc2)={ns_b_vc2}
.nodeset v(xbias.vn1)={ns_b_vn1} v(xbias.vn2)={ns_b_vn2} v(xbias.vp1)={ns_b_vp1}
.nodeset v(xbias.vp2)={ns_b_vp2} v(xbias.vr1)={ns_b_vr1} v(xopamp.e)={ns_a_e}
.nodeset v(xopamp.cp)={ns_a_cp} v(xopamp.cn)={ns_a_cn} v(xopamp.ng)={ns_a_ng}
.nodeset v(xopamp.vg)={ns_a_vg} v(xopamp.y)={ns_a_y} v(xopamp.sn)={ns_a_sn}
.nodeset v(xopamp.sp)={ns_a_sp} v(xopamp.vbn)={ns_a_vbn} v(xopamp.vbp)={ns_a_vbp}
.nodeset v(xopamp.p1)={ns_a_p1} v(xopamp.n1)={ns_a_n1} v(xopamp.zn)={ns_a_zn}
.nodeset v(xopamp.zp)={ns_a_zp} v(xopamp.ns)={ns_a_ns} v(xopamp.sr)={ns_a_sr}
.option method=gear

.control
* Every npn13G2 of the schematics sets selft=0, and extraction drops instance
* parameters, so the kit's default is set to the same before the run. With
* self-heating on, the thermal node goes to NaN at -40 C and at 100 C.
alterparam npn13g2 selft=0
reset

* settle from zero as at power-up, then seed the DC solution with the end state
tran 50n 30u 29u 50n uic
foreach node pb pc nb nc bokh out inn triml trimr
  let seed = v($node)[length(v($node)) - 1]
  alterparam ns_$node = $&seed
end
foreach node a d dl e low ok okb vb vref x a1 b1 c1 c2 ct e2 g1 g2 o1 su1 su2 vc1 vc2 vn1 vn2 vp1 vp2 vr1
  let seed = v(xbias.$node)[length(v(xbias.$node)) - 1]
  alterparam ns_b_$node = $&seed
end
foreach node e cp cn ng vg y sn sp vbn vbp p1 n1 zn zp ns sr
  let seed = v(xopamp.$node)[length(v(xopamp.$node)) - 1]
  alterparam ns_a_$node = $&seed
end
reset

* the transient fallback stays off, so a DC solution that fails gives no figure
optran 1 1 1 0 10u 0
op
let out_v = v(out)
echo "out_v = $&out_v"
if abs(out_v - 1.5) gt 0.05
  echo "follower output off 1.5 V, no phase margin printed"
  quit 1
end

ac dec 40 10 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac phase_at find loop_deg when loop_db = 0
meas ac a0_db find loop_db at = 10
let pm_deg = 180 + phase_at
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"

* the AC analysis solves its own operating point, and its gain shows which
if a0_db lt 60
  echo "loop gain at 10 Hz below 60 dB, no phase margin printed"
  quit 1
end
echo "pm_deg = $&pm_deg"
.endc
.end
