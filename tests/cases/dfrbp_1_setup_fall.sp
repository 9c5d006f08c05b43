* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): setup of D falling against
* CLK rising, D slew 2.5074 ns (20-80%, so a 4.179 ns straight ramp), CLK slew 0.0186 ns (a 31 ps
* ramp), both outputs at 1 fF, on the kit's own cell, 1 ps steps. Three copies share CLK; their D
* reaches 50% {setup_a} ns, {setup_b} ns and {setup_c} ns before CLK's 50% point (8.0155 ns).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VR R 0 PWL(0 0 0.5n 0 0.55n 1.2)
* a fast pulse at 1 ns stores Q=1 first; the edge under test starts at 8 ns
VC CLK 0 PWL(0 0 1n 0 1.05n 1.2 2n 1.2 2.05n 0 8n 0 8.031n 1.2)
VDA DA 0 PWL(0 1.2 {ta0}n 1.2 {ta1}n 0)
VDB DB 0 PWL(0 1.2 {tb0}n 1.2 {tb1}n 0)
VDC DC 0 PWL(0 1.2 {tc0}n 1.2 {tc1}n 0)
XA QA QNA CLK DA R VDD VSS sg13g2_dfrbp_1
XB QB QNB CLK DB R VDD VSS sg13g2_dfrbp_1
XC QC QNC CLK DC R VDD VSS sg13g2_dfrbp_1
CQA QA 0 1f
CQNA QNA 0 1f
CQB QB 0 1f
CQNB QNB 0 1f
CQC QC 0 1f
CQNC QNC 0 1f
.tran 1p 16n
.measure tran relaxed TRIG v(CLK) VAL=0.6 RISE=2 TARG v(QA) VAL=0.6 FALL=1
.measure tran b_end FIND v(QB) AT=15.9n
.measure tran c_end FIND v(QC) AT=15.9n
.measure tran b_at FIND v(QB) AT={t_check}n
.measure tran c_at FIND v(QC) AT={t_check}n
.end
