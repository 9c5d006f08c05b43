* Hand-written check deck for ro1 (murocor tests): a 21-stage ring of the kit's sg13g2_inv_1 at
* 1.20 V in which two stages are written out in this deck: stage 3's NMOS at +70 mV Vth and
* +5 nm L, stage 11's PMOS at -40 mV Vth and +12 nm L. The period is read at n1 (stage 0's
* output) as the mean between its 5th and 17th rising VDD/2 crossings, {step_ps} ps steps, the
* run ending at the 17th.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* the gate this NMOS sees is 70 mV below the stage input
.subckt inv_1_stage3 Y A VDD VSS
VN0 A gn 0.07
XN0 Y gn VSS VSS sg13_lv_nmos w=740.00n l=135.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* the gate this PMOS sees is 40 mV below the stage input, so |Vgs| grows by 40 mV
.subckt inv_1_stage11 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
VP0 gp A -0.04
XP0 Y gp VDD VDD sg13_lv_pmos w=1.12u l=142.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

.options num_threads=1 reltol=1e-4 trtol=1 autostop
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
XS0 n1 n0 VDD VSS sg13g2_inv_1
XS1 n2 n1 VDD VSS sg13g2_inv_1
XS2 n3 n2 VDD VSS sg13g2_inv_1
XS3 n4 n3 VDD VSS inv_1_stage3
XS4 n5 n4 VDD VSS sg13g2_inv_1
XS5 n6 n5 VDD VSS sg13g2_inv_1
XS6 n7 n6 VDD VSS sg13g2_inv_1
XS7 n8 n7 VDD VSS sg13g2_inv_1
XS8 n9 n8 VDD VSS sg13g2_inv_1
XS9 n10 n9 VDD VSS sg13g2_inv_1
XS10 n11 n10 VDD VSS sg13g2_inv_1
XS11 n12 n11 VDD VSS inv_1_stage11
XS12 n13 n12 VDD VSS sg13g2_inv_1
XS13 n14 n13 VDD VSS sg13g2_inv_1
XS14 n15 n14 VDD VSS sg13g2_inv_1
XS15 n16 n15 VDD VSS sg13g2_inv_1
XS16 n17 n16 VDD VSS sg13g2_inv_1
XS17 n18 n17 VDD VSS sg13g2_inv_1
XS18 n19 n18 VDD VSS sg13g2_inv_1
XS19 n20 n19 VDD VSS sg13g2_inv_1
XS20 n0 n20 VDD VSS sg13g2_inv_1
.ic v(n0)=0
.tran {step_ps}p {stop_ns}n
.measure tran span TRIG v(n1) VAL=0.6 RISE=5 TARG v(n1) VAL=0.6 RISE=17
.end
