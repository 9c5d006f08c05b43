* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): the supply current of the state
* !CLK&D&!RESET_B at its DC operating point, on the kit's own cell. RESET_B low holds Q at 0, so
* the state has one operating point. .measure does not read a .op, so a source that drives nothing
* is swept over two points and the first is read.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1
.temp 25
VDD VDD 0 1.2
VSS VSS 0 0
VR R 0 0
VC CLK 0 0
VD D 0 1.2
VX X 0 0
XA Q QN CLK D R VDD VSS sg13g2_dfrbp_1
.dc VX 0 1 1
.measure dc idd FIND i(VDD) AT=0
.measure dc q FIND v(Q) AT=0
.measure dc qn FIND v(QN) AT=0
.end
