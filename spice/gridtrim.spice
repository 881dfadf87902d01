* gridtrim-pga top level: the analog blocks and the calibration logic
* The deck defines the d_cosim model calctl_vvp, because only the deck knows
* where the compiled logic lies ($ROOT/build/rtl/calctl.vvp).
.subckt gridtrim VIN VCM VOUT VDDA VDDD VSS CLK RST_N G0 G1 G2 READY

Xanalog VIN VCM VOUT VDDA VDDD VSS T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4
+ CAL FB CMN LATCH CMP BIAS_OK pga_analog

* logic inputs, threshold at half the logic supply
Ain [CLK RST_N BIAS_OK CMP G2 G1 G0] [dclk drst dbias dcmp dg2 dg1 dg0] logic_in
Alogic [dclk drst dbias dcmp dg2 dg1 dg0]
+ [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dtap4 dtap3 dtap2 dtap1 dtap0 dcal dfb dcmn dlatch dready]
+ calctl_vvp
Aout [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dtap4 dtap3 dtap2 dtap1 dtap0 dcal dfb dcmn dlatch dready]
+ [T6 T5 T4 T3 T2 T1 T0 TAP4 TAP3 TAP2 TAP1 TAP0 CAL FB CMN LATCH READY] logic_out

* 2 ns edges; the bridge default of 1 ns is faster than the logic's own cells
.model logic_in adc_bridge(in_low=0.6 in_high=0.6)
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=2n t_fall=2n)
.ends gridtrim
