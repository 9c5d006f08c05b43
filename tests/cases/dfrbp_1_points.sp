* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): one clock-to-Q point and one
* RESET_B-to-Q point at input slew 0.174 ns (20-80%, so a 0.29 ns straight ramp) and 39 fF on
* both outputs, on the kit's own cell (not murocor's netlist writer), with 1 ps steps.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0

* clock-to-Q: reset released at 0.5 ns; D=1 captured at the first CLK rise, D=0 at the second
VR1 r1 0 PWL(0 0 0.5n 0 0.55n 1.2)
VD1 d1 0 PWL(0 1.2 8n 1.2 8.05n 0)
VC1 c1 0 PWL(0 0 2n 0 2.29n 1.2 6n 1.2 6.29n 0 10n 0 10.29n 1.2)
X1 q1 qn1 c1 d1 r1 VDD VSS sg13g2_dfrbp_1
CQ1 q1 0 39f
CQN1 qn1 0 39f

* RESET_B to Q: Q=1 captured at 1.5 ns; then each copy's side state (CLK, D); RESET_B falls
* with a 0.29 ns ramp at 10 ns
VR2 r2 0 PWL(0 0 0.5n 0 0.55n 1.2 10n 1.2 10.29n 0)
VCH ch 0 PWL(0 0 1.5n 0 1.55n 1.2)
VCL cl 0 PWL(0 0 1.5n 0 1.55n 1.2 4.5n 1.2 4.55n 0)
VDH dh 0 1.2
VDL dl 0 PWL(0 1.2 4.5n 1.2 4.55n 0)
X00 q00 qn00 cl dl r2 VDD VSS sg13g2_dfrbp_1
X01 q01 qn01 cl dh r2 VDD VSS sg13g2_dfrbp_1
X10 q10 qn10 ch dl r2 VDD VSS sg13g2_dfrbp_1
X11 q11 qn11 ch dh r2 VDD VSS sg13g2_dfrbp_1
C00 q00 0 39f
C00N qn00 0 39f
C01 q01 0 39f
C01N qn01 0 39f
C10 q10 0 39f
C10N qn10 0 39f
C11 q11 0 39f
C11N qn11 0 39f

.tran 1p 14n
.measure tran clk_q_rise TRIG v(c1) VAL=0.6 RISE=1 TARG v(q1) VAL=0.6 RISE=1
.measure tran clk_q_fall TRIG v(c1) VAL=0.6 RISE=2 TARG v(q1) VAL=0.6 FALL=1
.measure tran rst_q_fall_c0d0 TRIG v(r2) VAL=0.6 FALL=1 TARG v(q00) VAL=0.6 FALL=1
.measure tran rst_q_fall_c0d1 TRIG v(r2) VAL=0.6 FALL=1 TARG v(q01) VAL=0.6 FALL=1
.measure tran rst_q_fall_c1d0 TRIG v(r2) VAL=0.6 FALL=1 TARG v(q10) VAL=0.6 FALL=1
.measure tran rst_q_fall_c1d1 TRIG v(r2) VAL=0.6 FALL=1 TARG v(q11) VAL=0.6 FALL=1
.measure tran rst_qn_rise_c0d0 TRIG v(r2) VAL=0.6 FALL=1 TARG v(qn00) VAL=0.6 RISE=1
.measure tran rst_qn_rise_c1d1 TRIG v(r2) VAL=0.6 FALL=1 TARG v(qn11) VAL=0.6 RISE=1
.end
