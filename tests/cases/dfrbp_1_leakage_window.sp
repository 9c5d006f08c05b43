* Hand-written check deck for sg13g2_dfrbp_1 (murocor tests): the supply current of the four
* states with RESET_B low, averaged from 1.5 to 2 us as char averages it, on the kit's own cell.
* Each copy has its own supply. RESET_B stays low and CLK pulses at 1.5 ns; CLK rises again at
* 3.5 ns in the CLK states, and D rises at 5 ns in the D states.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1 reltol=1e-4 trtol=1
.temp 25
VSS VSS 0 0
VR R 0 0
VC0 C0 0 PWL(0 0 1.5n 0 1.55n 1.2 2.5n 1.2 2.55n 0)
VC1 C1 0 PWL(0 0 1.5n 0 1.55n 1.2 2.5n 1.2 2.55n 0 3.5n 0 3.55n 1.2)
VD0 D0 0 0
VD1 D1 0 PWL(0 0 5n 0 5.05n 1.2)
VDD00 V00 0 1.2
VDD01 V01 0 1.2
VDD10 V10 0 1.2
VDD11 V11 0 1.2
X00 Q00 QN00 C0 D0 R V00 VSS sg13g2_dfrbp_1
X01 Q01 QN01 C0 D1 R V01 VSS sg13g2_dfrbp_1
X10 Q10 QN10 C1 D0 R V10 VSS sg13g2_dfrbp_1
X11 Q11 QN11 C1 D1 R V11 VSS sg13g2_dfrbp_1
.tran 1n 2000n
.measure tran idd_c0d0 AVG i(VDD00) FROM=1500n TO=2000n
.measure tran idd_c0d1 AVG i(VDD01) FROM=1500n TO=2000n
.measure tran idd_c1d0 AVG i(VDD10) FROM=1500n TO=2000n
.measure tran idd_c1d1 AVG i(VDD11) FROM=1500n TO=2000n
.end
