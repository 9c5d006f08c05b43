* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): CLK's rise capacitance on the kit's
* own cell. RESET_B is released at 1 ns and D stays low, so the edge leaves Q at 0. CLK rises at
* 3 ns with a 0.0966 ns slew (20-80%, so a 0.161 ns straight ramp); the charge its source delivers
* from 3 ns to 2 ns after the ramp ends, over the 1.2 V swing, is the capacitance. Outputs are
* unloaded, 1 ps steps.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VR R 0 PWL(0 0 1n 0 1.05n 1.2)
VD D 0 0
VC CLK 0 PWL(0 0 3n 0 3.161n 1.2)
XA Q QN CLK D R VDD VSS sg13g2_dfrbp_1
.tran 1p 6n
.measure tran q_rise INTEG i(VC) FROM=3n TO=5.161n
.measure tran q_end FIND v(Q) AT=5.161n
.end
