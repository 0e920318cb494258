* SQUEF whole-macro rig
.include seq_cosim.inc
.include ../../ip/squef_col.sp
.include ../../ip/squef_core.sp
.include ../../ip/squef_array.sp

.param tclk=20n

* bench clock through its source impedance
rclk clk_source clk 100

* sequencer, co-simulated
xseq clk rstn rd pgm tm_en a0 a1 a2 a3 a4 din seq_dq0 seq_dq1 seq_dq2 seq_dq3 seq_dq4 seq_dq5
+ seq_dq6 seq_dq7 rwlen0 rwlen1 rwlen2
+ rwlen3 wwlen0 wwlen1 wwlen2 wwlen3 slen0 slen1 slen2 slen3 slen4 slen5 slen6 slen7 slrel0 slrel1
+ slrel2 slrel3 slrel4 slrel5 slrel6 slrel7 pgmen bl_pcg bl_loadb saen vsel cmpen pd0 pd1 pd2 pd3
+ pd4 pd5 pd6 pd7 busy vddc 0 seq_cosim

* analog macro
xdut rwlen0 rwlen1 rwlen2 rwlen3 wwlen0 wwlen1 wwlen2 wwlen3 slen0 slen1 slen2 slen3 slen4 slen5
+ slen6 slen7 slrel0 slrel1 slrel2 slrel3 slrel4 slrel5 slrel6 slrel7 pgmen bl_pcg bl_loadb saen
+ vsel cmpen pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 pfb vdd
+ vddc 0 squef_top

* DOUT and PFb each drive one core gate, as the sequencer's inputs would
xdq0 dq0 dout0 vddc 0 sg13g2_buf_1
xdq1 dq1 dout1 vddc 0 sg13g2_buf_1
xdq2 dq2 dout2 vddc 0 sg13g2_buf_1
xdq3 dq3 dout3 vddc 0 sg13g2_buf_1
xdq4 dq4 dout4 vddc 0 sg13g2_buf_1
xdq5 dq5 dout5 vddc 0 sg13g2_buf_1
xdq6 dq6 dout6 vddc 0 sg13g2_buf_1
xdq7 dq7 dout7 vddc 0 sg13g2_buf_1
xpfb pfb_core pfb vddc 0 sg13g2_buf_1
