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

* Output stage of every control
* Each control leaves the sequencer through a kit sg13g2_buf_2 on VDDC. The bench draws it as its
* Thevenin equivalent: the output bridge's 100 ps edge, scaled by VDDC so that an unpowered core
* drives nothing, through the buffer's mid-rail resistance at tt, 1.2 V (1.19 kOhm pulling down,
* 1.55 kOhm pulling up, from a DC run of the kit cell). The 39 buffers were 156 transistors, a
* tenth of a whole-macro run's device evaluations, and the shifter inputs that they drive take a
* few tens of fF, so the edge is set by the bridge either way.
bbuf_rwlen0 s_rwlen0 VSS v=v(u_rwlen0)*v(VDDC,VSS)
rbuf_rwlen0 RWLEN0 s_rwlen0 1.2k ; into one level shifter input
bbuf_rwlen1 s_rwlen1 VSS v=v(u_rwlen1)*v(VDDC,VSS)
rbuf_rwlen1 RWLEN1 s_rwlen1 1.2k ; into one level shifter input
bbuf_rwlen2 s_rwlen2 VSS v=v(u_rwlen2)*v(VDDC,VSS)
rbuf_rwlen2 RWLEN2 s_rwlen2 1.2k ; into one level shifter input
bbuf_rwlen3 s_rwlen3 VSS v=v(u_rwlen3)*v(VDDC,VSS)
rbuf_rwlen3 RWLEN3 s_rwlen3 1.2k ; into one level shifter input
bbuf_wwlen0 s_wwlen0 VSS v=v(u_wwlen0)*v(VDDC,VSS)
rbuf_wwlen0 WWLEN0 s_wwlen0 1.2k ; into one level shifter input
bbuf_wwlen1 s_wwlen1 VSS v=v(u_wwlen1)*v(VDDC,VSS)
rbuf_wwlen1 WWLEN1 s_wwlen1 1.2k ; into one level shifter input
bbuf_wwlen2 s_wwlen2 VSS v=v(u_wwlen2)*v(VDDC,VSS)
rbuf_wwlen2 WWLEN2 s_wwlen2 1.2k ; into one level shifter input
bbuf_wwlen3 s_wwlen3 VSS v=v(u_wwlen3)*v(VDDC,VSS)
rbuf_wwlen3 WWLEN3 s_wwlen3 1.2k ; into one level shifter input
bbuf_slen0 s_slen0 VSS v=v(u_slen0)*v(VDDC,VSS)
rbuf_slen0 SLEN0 s_slen0 1.2k ; into one level shifter input
bbuf_slen1 s_slen1 VSS v=v(u_slen1)*v(VDDC,VSS)
rbuf_slen1 SLEN1 s_slen1 1.2k ; into one level shifter input
bbuf_slen2 s_slen2 VSS v=v(u_slen2)*v(VDDC,VSS)
rbuf_slen2 SLEN2 s_slen2 1.2k ; into one level shifter input
bbuf_slen3 s_slen3 VSS v=v(u_slen3)*v(VDDC,VSS)
rbuf_slen3 SLEN3 s_slen3 1.2k ; into one level shifter input
bbuf_slen4 s_slen4 VSS v=v(u_slen4)*v(VDDC,VSS)
rbuf_slen4 SLEN4 s_slen4 1.2k ; into one level shifter input
bbuf_slen5 s_slen5 VSS v=v(u_slen5)*v(VDDC,VSS)
rbuf_slen5 SLEN5 s_slen5 1.2k ; into one level shifter input
bbuf_slen6 s_slen6 VSS v=v(u_slen6)*v(VDDC,VSS)
rbuf_slen6 SLEN6 s_slen6 1.2k ; into one level shifter input
bbuf_slen7 s_slen7 VSS v=v(u_slen7)*v(VDDC,VSS)
rbuf_slen7 SLEN7 s_slen7 1.2k ; into one level shifter input
bbuf_slrel0 s_slrel0 VSS v=v(u_slrel0)*v(VDDC,VSS)
rbuf_slrel0 SLREL0 s_slrel0 1.2k ; into one level shifter input
bbuf_slrel1 s_slrel1 VSS v=v(u_slrel1)*v(VDDC,VSS)
rbuf_slrel1 SLREL1 s_slrel1 1.2k ; into one level shifter input
bbuf_slrel2 s_slrel2 VSS v=v(u_slrel2)*v(VDDC,VSS)
rbuf_slrel2 SLREL2 s_slrel2 1.2k ; into one level shifter input
bbuf_slrel3 s_slrel3 VSS v=v(u_slrel3)*v(VDDC,VSS)
rbuf_slrel3 SLREL3 s_slrel3 1.2k ; into one level shifter input
bbuf_slrel4 s_slrel4 VSS v=v(u_slrel4)*v(VDDC,VSS)
rbuf_slrel4 SLREL4 s_slrel4 1.2k ; into one level shifter input
bbuf_slrel5 s_slrel5 VSS v=v(u_slrel5)*v(VDDC,VSS)
rbuf_slrel5 SLREL5 s_slrel5 1.2k ; into one level shifter input
bbuf_slrel6 s_slrel6 VSS v=v(u_slrel6)*v(VDDC,VSS)
rbuf_slrel6 SLREL6 s_slrel6 1.2k ; into one level shifter input
bbuf_slrel7 s_slrel7 VSS v=v(u_slrel7)*v(VDDC,VSS)
rbuf_slrel7 SLREL7 s_slrel7 1.2k ; into one level shifter input
bbuf_pgmen s_pgmen VSS v=v(u_pgmen)*v(VDDC,VSS)
rbuf_pgmen PGMEN s_pgmen 1.2k ; into one level shifter input
bbuf_bl_pcg s_bl_pcg VSS v=v(u_bl_pcg)*v(VDDC,VSS)
rbuf_bl_pcg BL_PCG s_bl_pcg 1.2k ; into one level shifter input
bbuf_bl_loadb s_bl_loadb VSS v=v(u_bl_loadb)*v(VDDC,VSS)
rbuf_bl_loadb BL_LOADB s_bl_loadb 1.2k ; into one level shifter input
bbuf_saen s_saen VSS v=v(u_saen)*v(VDDC,VSS)
rbuf_saen SAEN s_saen 1.2k ; into one level shifter input
bbuf_vsel s_vsel VSS v=v(u_vsel)*v(VDDC,VSS)
rbuf_vsel VSEL s_vsel 1.2k ; into one level shifter input
bbuf_cmpen s_cmpen VSS v=v(u_cmpen)*v(VDDC,VSS)
rbuf_cmpen CMPEN s_cmpen 1.2k ; into one level shifter input
bbuf_pd0 s_pd0 VSS v=v(u_pd0)*v(VDDC,VSS)
rbuf_pd0 PD0 s_pd0 1.2k ; into one level shifter input
bbuf_pd1 s_pd1 VSS v=v(u_pd1)*v(VDDC,VSS)
rbuf_pd1 PD1 s_pd1 1.2k ; into one level shifter input
bbuf_pd2 s_pd2 VSS v=v(u_pd2)*v(VDDC,VSS)
rbuf_pd2 PD2 s_pd2 1.2k ; into one level shifter input
bbuf_pd3 s_pd3 VSS v=v(u_pd3)*v(VDDC,VSS)
rbuf_pd3 PD3 s_pd3 1.2k ; into one level shifter input
bbuf_pd4 s_pd4 VSS v=v(u_pd4)*v(VDDC,VSS)
rbuf_pd4 PD4 s_pd4 1.2k ; into one level shifter input
bbuf_pd5 s_pd5 VSS v=v(u_pd5)*v(VDDC,VSS)
rbuf_pd5 PD5 s_pd5 1.2k ; into one level shifter input
bbuf_pd6 s_pd6 VSS v=v(u_pd6)*v(VDDC,VSS)
rbuf_pd6 PD6 s_pd6 1.2k ; into one level shifter input
bbuf_pd7 s_pd7 VSS v=v(u_pd7)*v(VDDC,VSS)
rbuf_pd7 PD7 s_pd7 1.2k ; into one level shifter input
bbuf_busy s_busy VSS v=v(u_busy)*v(VDDC,VSS)
rbuf_busy BUSY s_busy 1.2k ; bench probe only

* Bridge and logic models
* The input bridge has one threshold at half of VDDC and no unknown band, because an X on CLK
* would give Icarus a second rising edge. The d_cosim delay stands for the registers'
* clock-to-output time. Benches run the build with PGM_CYCLES of 10.
.model seq_sense adc_bridge in_low={vddc/2} in_high={vddc/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/squef_seq_pgm20.vvp"]
+ delay=200p
.model seq_drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
+ input_load=1f
.ends seq_cosim
