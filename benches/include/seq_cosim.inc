* SQUEF sequencer co-simulation

.subckt seq_cosim CLK RSTN RD PGM TM_EN A0 A1 A2 A3 A4 DIN DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7
+ RWLEN0 RWLEN1 RWLEN2 RWLEN3 WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3 SLEN4 SLEN5
+ SLEN6 SLEN7 SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN BL_PCG BL_LOADB SAEN
+ VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 BUSY VDDC VSS

* Sense the bench side
aseq_sense [ CLK RSTN RD PGM TM_EN A0 A1 A2 A3 A4 DIN DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 ] [ d_clk
+ d_rstn d_rd d_pgm d_tm_en d_a0 d_a1 d_a2 d_a3 d_a4 d_din d_dq0 d_dq1 d_dq2 d_dq3 d_dq4 d_dq5
+ d_dq6 d_dq7 ] seq_sense

* Run the sequencer
* d_cosim fills each vector from its highest bit down, so the lists below run from bit 18
* (DQ7) and bit 38 (BUSY) to bit 0 (CLK and RWLEN0), the reverse of the port order.
aseq_logic [ d_dq7 d_dq6 d_dq5 d_dq4 d_dq3 d_dq2 d_dq1 d_dq0 d_din d_a4 d_a3 d_a2 d_a1 d_a0
+ d_tm_en d_pgm d_rd d_rstn d_clk ] [ q_busy q_pd7 q_pd6 q_pd5 q_pd4 q_pd3 q_pd2 q_pd1 q_pd0
+ q_cmpen q_vsel q_saen q_bl_loadb q_bl_pcg q_pgmen q_slrel7 q_slrel6 q_slrel5 q_slrel4 q_slrel3
+ q_slrel2 q_slrel1 q_slrel0 q_slen7 q_slen6 q_slen5 q_slen4 q_slen3 q_slen2 q_slen1 q_slen0
+ q_wwlen3 q_wwlen2 q_wwlen1 q_wwlen0 q_rwlen3 q_rwlen2 q_rwlen1 q_rwlen0 ] seq_logic

* Drive the controls
aseq_drive [ q_rwlen0 q_rwlen1 q_rwlen2 q_rwlen3 q_wwlen0 q_wwlen1 q_wwlen2 q_wwlen3 q_slen0
+ q_slen1 q_slen2 q_slen3 q_slen4 q_slen5 q_slen6 q_slen7 q_slrel0 q_slrel1 q_slrel2 q_slrel3
+ q_slrel4 q_slrel5 q_slrel6 q_slrel7 q_pgmen q_bl_pcg q_bl_loadb q_saen q_vsel q_cmpen q_pd0
+ q_pd1 q_pd2 q_pd3 q_pd4 q_pd5 q_pd6 q_pd7 q_busy ] [ u_rwlen0 u_rwlen1 u_rwlen2 u_rwlen3
+ u_wwlen0 u_wwlen1 u_wwlen2 u_wwlen3 u_slen0 u_slen1 u_slen2 u_slen3 u_slen4 u_slen5 u_slen6
+ u_slen7 u_slrel0 u_slrel1 u_slrel2 u_slrel3 u_slrel4 u_slrel5 u_slrel6 u_slrel7 u_pgmen
+ u_bl_pcg u_bl_loadb u_saen u_vsel u_cmpen u_pd0 u_pd1 u_pd2 u_pd3 u_pd4 u_pd5 u_pd6 u_pd7
+ u_busy ] seq_drive

* Buffer every control on VDDC
xbuf_rwlen0 RWLEN0 u_rwlen0 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_rwlen1 RWLEN1 u_rwlen1 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_rwlen2 RWLEN2 u_rwlen2 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_rwlen3 RWLEN3 u_rwlen3 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_wwlen0 WWLEN0 u_wwlen0 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_wwlen1 WWLEN1 u_wwlen1 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_wwlen2 WWLEN2 u_wwlen2 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_wwlen3 WWLEN3 u_wwlen3 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen0 SLEN0 u_slen0 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen1 SLEN1 u_slen1 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen2 SLEN2 u_slen2 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen3 SLEN3 u_slen3 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen4 SLEN4 u_slen4 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen5 SLEN5 u_slen5 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen6 SLEN6 u_slen6 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slen7 SLEN7 u_slen7 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel0 SLREL0 u_slrel0 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel1 SLREL1 u_slrel1 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel2 SLREL2 u_slrel2 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel3 SLREL3 u_slrel3 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel4 SLREL4 u_slrel4 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel5 SLREL5 u_slrel5 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel6 SLREL6 u_slrel6 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_slrel7 SLREL7 u_slrel7 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pgmen PGMEN u_pgmen VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_bl_pcg BL_PCG u_bl_pcg VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_bl_loadb BL_LOADB u_bl_loadb VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_saen SAEN u_saen VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_vsel VSEL u_vsel VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_cmpen CMPEN u_cmpen VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd0 PD0 u_pd0 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd1 PD1 u_pd1 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd2 PD2 u_pd2 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd3 PD3 u_pd3 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd4 PD4 u_pd4 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd5 PD5 u_pd5 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd6 PD6 u_pd6 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_pd7 PD7 u_pd7 VDDC VSS sg13g2_buf_2 ; one level shifter input and its wire
xbuf_busy BUSY u_busy VDDC VSS sg13g2_buf_2 ; bench probe only

* Bridge and logic models
* The input bridge has one threshold at half of VDDC and no unknown band, because an X on CLK
* would give Icarus a second rising edge. The d_cosim delay stands for the registers'
* clock-to-output time. Benches run the build with PGM_CYCLES of 10.
.model seq_sense adc_bridge in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/squef_seq_pgm10.vvp"]
+ delay=200p
.model seq_drive dac_bridge out_low=0 out_high={vddc} out_undef={vddc/2} t_rise=100p t_fall=100p
+ input_load=1f
.ends seq_cosim
