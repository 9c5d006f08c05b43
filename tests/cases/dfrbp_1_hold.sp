* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): hold of D against CLK rising, D
* slew 2.5074 ns (20-80%, so a 4.179 ns straight ramp), CLK slew 0.0186 ns (a 31 ps ramp), both
* outputs at 1 fF, on the kit's own cell, 1 ps steps. Copies F capture 1 and then their D falls,
* copies R capture 0 and then their D rises. D's edge reaches 50% {hold_fb} ns and {hold_fc} ns (F),
* {hold_rb} ns and {hold_rc} ns (R) after CLK's 50% point (8.0155 ns). In copies FA and RA D stays,
* for the relaxed clock-to-Q of each level.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VR R 0 PWL(0 0 0.5n 0 0.55n 1.2)
* a fast pulse at 1 ns stores the level opposite to the one captured at 8 ns
VC CLK 0 PWL(0 0 1n 0 1.05n 1.2 2n 1.2 2.05n 0 8n 0 8.031n 1.2)
VFA FA 0 PWL(0 0 2.1n 0 2.15n 1.2)
VFB FB 0 PWL(0 0 2.1n 0 2.15n 1.2 {tfb0}n 1.2 {tfb1}n 0)
VFC FC 0 PWL(0 0 2.1n 0 2.15n 1.2 {tfc0}n 1.2 {tfc1}n 0)
VRA RA 0 PWL(0 1.2 2.1n 1.2 2.15n 0)
VRB RB 0 PWL(0 1.2 2.1n 1.2 2.15n 0 {trb0}n 0 {trb1}n 1.2)
VRC RC 0 PWL(0 1.2 2.1n 1.2 2.15n 0 {trc0}n 0 {trc1}n 1.2)
XFA QFA QNFA CLK FA R VDD VSS sg13g2_dfrbp_1
XFB QFB QNFB CLK FB R VDD VSS sg13g2_dfrbp_1
XFC QFC QNFC CLK FC R VDD VSS sg13g2_dfrbp_1
XRA QRA QNRA CLK RA R VDD VSS sg13g2_dfrbp_1
XRB QRB QNRB CLK RB R VDD VSS sg13g2_dfrbp_1
XRC QRC QNRC CLK RC R VDD VSS sg13g2_dfrbp_1
CQFA QFA 0 1f
CQNFA QNFA 0 1f
CQFB QFB 0 1f
CQNFB QNFB 0 1f
CQFC QFC 0 1f
CQNFC QNFC 0 1f
CQRA QRA 0 1f
CQNRA QNRA 0 1f
CQRB QRB 0 1f
CQNRB QNRB 0 1f
CQRC QRC 0 1f
CQNRC QNRC 0 1f
.tran 1p 16n
.measure tran relaxed_rise TRIG v(CLK) VAL=0.6 RISE=2 TARG v(QFA) VAL=0.6 RISE=1
.measure tran relaxed_fall TRIG v(CLK) VAL=0.6 RISE=2 TARG v(QRA) VAL=0.6 FALL=1
.measure tran fb_end FIND v(QFB) AT=15.9n
.measure tran fc_end FIND v(QFC) AT=15.9n
.measure tran fb_at FIND v(QFB) AT={t_check_f}n
.measure tran fc_at FIND v(QFC) AT={t_check_f}n
.measure tran rb_end FIND v(QRB) AT=15.9n
.measure tran rc_end FIND v(QRC) AT=15.9n
.measure tran rb_at FIND v(QRB) AT={t_check_r}n
.measure tran rc_at FIND v(QRC) AT={t_check_r}n
.end
