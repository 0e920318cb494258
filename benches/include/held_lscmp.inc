* SQUEF compare shifters held idle

* No normal read moves the tap-select, compare and PD shifters, so the read bench holds each of
* their outputs at its idle rail through the on-resistance of the shifter output device that holds
* it there (1.5 kOhm for the 1 um NMOS, 2.5 kOhm for the 2 um PMOS, from a DC run at tt, 3.3 V and
* 27 C). Every input is low in those operations, so each OUT sits at VSS and each OUTB at VDD.
.subckt squef_lscmp VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PGMOK PGMOKB VSEL_H VSELB_H CMPEN_H
+ PD0_H PDB0_H PD1_H PDB1_H PD2_H PDB2_H PD3_H PDB3_H PD4_H PDB4_H PD5_H PDB5_H PD6_H PDB6_H PD7_H
+ PDB7_H VDD VDDC VSS

rhold_vsel_h VSEL_H VSS 1.5k
rhold_vselb_h VSELB_H VDD 2.5k
rhold_cmpen_h CMPEN_H VSS 1.5k
rhold_pd0_h PD0_H VSS 1.5k
rhold_pdb0_h PDB0_H VDD 2.5k
rhold_pd1_h PD1_H VSS 1.5k
rhold_pdb1_h PDB1_H VDD 2.5k
rhold_pd2_h PD2_H VSS 1.5k
rhold_pdb2_h PDB2_H VDD 2.5k
rhold_pd3_h PD3_H VSS 1.5k
rhold_pdb3_h PDB3_H VDD 2.5k
rhold_pd4_h PD4_H VSS 1.5k
rhold_pdb4_h PDB4_H VDD 2.5k
rhold_pd5_h PD5_H VSS 1.5k
rhold_pdb5_h PDB5_H VDD 2.5k
rhold_pd6_h PD6_H VSS 1.5k
rhold_pdb6_h PDB6_H VDD 2.5k
rhold_pd7_h PD7_H VSS 1.5k
rhold_pdb7_h PDB7_H VDD 2.5k

.ends squef_lscmp
