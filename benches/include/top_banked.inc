* SQUEF analog macro with its shifters in banks

* The circuit of ip/squef_top.sp with the 38 shifters and their core-side inverters grouped into
* three banks by the operations that move them, so that the read and verify benches can hold the
* banks that those operations never move. tests/test_banked_top.py checks that it flattens to
* exactly the product's instances. The whole-macro benches that program, idle or power up use the
* product's own netlist, because a reordered netlist changed where the power-up runs stop.
.subckt squef_top RWLEN0 RWLEN1 RWLEN2 RWLEN3 WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3
+ SLEN4 SLEN5 SLEN6 SLEN7 SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN BL_PCG
+ BL_LOADB SAEN VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6
+ DOUT7 PFB VDD VDDC VSS

* control bus from the sequencer to the shifters, about 150 um of Metal2 each (estimate)
cwire_rwlen0 RWLEN0 VSS 15f
cwire_rwlen1 RWLEN1 VSS 15f
cwire_rwlen2 RWLEN2 VSS 15f
cwire_rwlen3 RWLEN3 VSS 15f
cwire_wwlen0 WWLEN0 VSS 15f
cwire_wwlen1 WWLEN1 VSS 15f
cwire_wwlen2 WWLEN2 VSS 15f
cwire_wwlen3 WWLEN3 VSS 15f
cwire_slen0 SLEN0 VSS 15f
cwire_slen1 SLEN1 VSS 15f
cwire_slen2 SLEN2 VSS 15f
cwire_slen3 SLEN3 VSS 15f
cwire_slen4 SLEN4 VSS 15f
cwire_slen5 SLEN5 VSS 15f
cwire_slen6 SLEN6 VSS 15f
cwire_slen7 SLEN7 VSS 15f
cwire_slrel0 SLREL0 VSS 15f
cwire_slrel1 SLREL1 VSS 15f
cwire_slrel2 SLREL2 VSS 15f
cwire_slrel3 SLREL3 VSS 15f
cwire_slrel4 SLREL4 VSS 15f
cwire_slrel5 SLREL5 VSS 15f
cwire_slrel6 SLREL6 VSS 15f
cwire_slrel7 SLREL7 VSS 15f
cwire_pgmen PGMEN VSS 15f
cwire_bl_pcg BL_PCG VSS 15f
cwire_bl_loadb BL_LOADB VSS 15f
cwire_saen SAEN VSS 15f
cwire_vsel VSEL VSS 15f
cwire_cmpen CMPEN VSS 15f
cwire_pd0 PD0 VSS 15f
cwire_pd1 PD1 VSS 15f
cwire_pd2 PD2 VSS 15f
cwire_pd3 PD3 VSS 15f
cwire_pd4 PD4 VSS 15f
cwire_pd5 PD5 VSS 15f
cwire_pd6 PD6 VSS 15f
cwire_pd7 PD7 VSS 15f

* power-on detector
xpor VDDC PGMOK PGMOKB VDD VSS squef_por

* level shifters
* Every shifter takes PGMOK, so with VDDC off each one is forced into its safe state.
xlsread RWLEN0 RWLEN1 RWLEN2 RWLEN3 BL_PCG BL_LOADB SAEN PGMOK PGMOKB RWLEN0_H RWLENB0_H RWLEN1_H
+ RWLENB1_H RWLEN2_H RWLENB2_H RWLEN3_H RWLENB3_H PCG LOADB SAEN_H VDD VDDC VSS squef_lsread
xlsprog WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3 SLEN4 SLEN5 SLEN6 SLEN7 SLREL0 SLREL1
+ SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN PGMOK PGMOKB WWLEN0_H WWLENB0_H WWLEN1_H WWLENB1_H
+ WWLEN2_H WWLENB2_H WWLEN3_H WWLENB3_H SLEN0_H SLENB0_H SLEN1_H SLENB1_H SLEN2_H SLENB2_H SLEN3_H
+ SLENB3_H SLEN4_H SLENB4_H SLEN5_H SLENB5_H SLEN6_H SLENB6_H SLEN7_H SLENB7_H SLREL0_H SLRELB0_H
+ SLREL1_H SLRELB1_H SLREL2_H SLRELB2_H SLREL3_H SLRELB3_H SLREL4_H SLRELB4_H SLREL5_H SLRELB5_H
+ SLREL6_H SLRELB6_H SLREL7_H SLRELB7_H HDRB VDD VDDC VSS squef_lsprog
xlscmp VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PGMOK PGMOKB VSEL_H VSELB_H CMPEN_H PD0_H PDB0_H
+ PD1_H PDB1_H PD2_H PDB2_H PD3_H PDB3_H PD4_H PDB4_H PD5_H PDB5_H PD6_H PDB6_H PD7_H PDB7_H VDD
+ VDDC VSS squef_lscmp

* array
xarray RWLEN0_H RWLEN1_H RWLEN2_H RWLEN3_H RWLENB0_H RWLENB1_H RWLENB2_H RWLENB3_H WWLEN0_H WWLEN1_H
+ WWLEN2_H WWLEN3_H WWLENB0_H WWLENB1_H WWLENB2_H WWLENB3_H SLEN0_H SLEN1_H SLEN2_H SLEN3_H SLEN4_H
+ SLEN5_H SLEN6_H SLEN7_H SLENB0_H SLENB1_H SLENB2_H SLENB3_H SLENB4_H SLENB5_H SLENB6_H SLENB7_H
+ SLREL0_H SLREL1_H SLREL2_H SLREL3_H SLREL4_H SLREL5_H SLREL6_H SLREL7_H SLRELB0_H SLRELB1_H
+ SLRELB2_H SLRELB3_H SLRELB4_H SLRELB5_H SLRELB6_H SLRELB7_H HDRB PCG LOADB SAEN_H VSEL_H VSELB_H
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDC VSS squef_array

* pass/fail compare
xcmp PD0_H PD1_H PD2_H PD3_H PD4_H PD5_H PD6_H PD7_H PDB0_H PDB1_H PDB2_H PDB3_H PDB4_H
+ PDB5_H PDB6_H PDB7_H Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CMPEN_H PFB VDD VDDC
+ VSS squef_cmp

.ends squef_top
