* SQUEF program shifters held idle

* No read or verify moves the word-line, SL and header shifters, so the read and verify benches
* hold each of their outputs at its idle rail through the on-resistance of the shifter output
* device that holds it there (1.5 kOhm for the 1 um NMOS, 2.5 kOhm for the 2 um PMOS, from a DC run
* at tt, 3.3 V and 27 C). Every input is low in those operations, so each OUT sits at VSS and each
* OUTB at VDD.
.subckt squef_lsprog WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3 SLEN4 SLEN5 SLEN6 SLEN7
+ SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN PGMOK PGMOKB WWLEN0_H WWLENB0_H
+ WWLEN1_H WWLENB1_H WWLEN2_H WWLENB2_H WWLEN3_H WWLENB3_H SLEN0_H SLENB0_H SLEN1_H SLENB1_H SLEN2_H
+ SLENB2_H SLEN3_H SLENB3_H SLEN4_H SLENB4_H SLEN5_H SLENB5_H SLEN6_H SLENB6_H SLEN7_H SLENB7_H
+ SLREL0_H SLRELB0_H SLREL1_H SLRELB1_H SLREL2_H SLRELB2_H SLREL3_H SLRELB3_H SLREL4_H SLRELB4_H
+ SLREL5_H SLRELB5_H SLREL6_H SLRELB6_H SLREL7_H SLRELB7_H HDRB VDD VDDC VSS

rhold_wwlen0_h WWLEN0_H VSS 1.5k
rhold_wwlenb0_h WWLENB0_H VDD 2.5k
rhold_wwlen1_h WWLEN1_H VSS 1.5k
rhold_wwlenb1_h WWLENB1_H VDD 2.5k
rhold_wwlen2_h WWLEN2_H VSS 1.5k
rhold_wwlenb2_h WWLENB2_H VDD 2.5k
rhold_wwlen3_h WWLEN3_H VSS 1.5k
rhold_wwlenb3_h WWLENB3_H VDD 2.5k
rhold_slen0_h SLEN0_H VSS 1.5k
rhold_slenb0_h SLENB0_H VDD 2.5k
rhold_slen1_h SLEN1_H VSS 1.5k
rhold_slenb1_h SLENB1_H VDD 2.5k
rhold_slen2_h SLEN2_H VSS 1.5k
rhold_slenb2_h SLENB2_H VDD 2.5k
rhold_slen3_h SLEN3_H VSS 1.5k
rhold_slenb3_h SLENB3_H VDD 2.5k
rhold_slen4_h SLEN4_H VSS 1.5k
rhold_slenb4_h SLENB4_H VDD 2.5k
rhold_slen5_h SLEN5_H VSS 1.5k
rhold_slenb5_h SLENB5_H VDD 2.5k
rhold_slen6_h SLEN6_H VSS 1.5k
rhold_slenb6_h SLENB6_H VDD 2.5k
rhold_slen7_h SLEN7_H VSS 1.5k
rhold_slenb7_h SLENB7_H VDD 2.5k
rhold_slrel0_h SLREL0_H VSS 1.5k
rhold_slrelb0_h SLRELB0_H VDD 2.5k
rhold_slrel1_h SLREL1_H VSS 1.5k
rhold_slrelb1_h SLRELB1_H VDD 2.5k
rhold_slrel2_h SLREL2_H VSS 1.5k
rhold_slrelb2_h SLRELB2_H VDD 2.5k
rhold_slrel3_h SLREL3_H VSS 1.5k
rhold_slrelb3_h SLRELB3_H VDD 2.5k
rhold_slrel4_h SLREL4_H VSS 1.5k
rhold_slrelb4_h SLRELB4_H VDD 2.5k
rhold_slrel5_h SLREL5_H VSS 1.5k
rhold_slrelb5_h SLRELB5_H VDD 2.5k
rhold_slrel6_h SLREL6_H VSS 1.5k
rhold_slrelb6_h SLRELB6_H VDD 2.5k
rhold_slrel7_h SLREL7_H VSS 1.5k
rhold_slrelb7_h SLRELB7_H VDD 2.5k
rhold_hdrb HDRB VDD 2.5k

.ends squef_lsprog
