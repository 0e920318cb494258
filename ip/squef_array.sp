* SQUEF array
.subckt squef_array RWLEN0 RWLEN1 RWLEN2 RWLEN3 RWLENB0 RWLENB1 RWLENB2 RWLENB3 WWLEN0 WWLEN1 WWLEN2
+ WWLEN3 WWLENB0 WWLENB1 WWLENB2 WWLENB3 SLEN0 SLEN1 SLEN2 SLEN3 SLEN4 SLEN5 SLEN6 SLEN7 SLENB0
+ SLENB1 SLENB2 SLENB3 SLENB4 SLENB5 SLENB6 SLENB7 SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6
+ SLREL7 SLRELB0 SLRELB1 SLRELB2 SLRELB3 SLRELB4 SLRELB5 SLRELB6 SLRELB7 HDRB PCG LOADB SAEN VSEL
+ VSELB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDC VSS

* row drivers
xrow0 RWLEN0 RWLENB0 WWLEN0 WWLENB0 RWL0 WWL0 VDD VSS squef_rowdrv
xrow1 RWLEN1 RWLENB1 WWLEN1 WWLENB1 RWL1 WWL1 VDD VSS squef_rowdrv
xrow2 RWLEN2 RWLENB2 WWLEN2 WWLENB2 RWL2 WWL2 VDD VSS squef_rowdrv
xrow3 RWLEN3 RWLENB3 WWLEN3 WWLENB3 RWL3 WWL3 VDD VSS squef_rowdrv

* word line wires, eight cell pitches each (estimate)
cwire_rwl0 RWL0 VSS 25f
cwire_wwl0 WWL0 VSS 40f
cwire_rwl1 RWL1 VSS 25f
cwire_wwl1 WWL1 VSS 40f
cwire_rwl2 RWL2 VSS 25f
cwire_wwl2 WWL2 VSS 40f
cwire_rwl3 RWL3 VSS 25f
cwire_wwl3 WWL3 VSS 40f

* program header
XMH1 HGB HDRB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the second stage only
XMH2 HGB HDRB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
* The header must turn off well after every SL pull-up, so that a reset or a PGMOK drop in the
* middle of a pulse lets SL down through its own driver before VPGM can collapse through the fuse.
XMH3 HG HGB VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, off 0.2 to 0.4 us after its input at ss, several times slower than any SL pull-up's gate
XMH4 HG HGB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so VPGM rises slowly and kicks no released SL
XMH VPGMH HG VDD VDD sg13_hv_pmos w=1360u l=0.4u ng=136 as=261.3p ad=258.4p ps=1432.26u pd=1411.68u ; 5.3 Ohm at ss 3.6 V 125 C, so SL jumps less when the fuse blows

* VPGM rail from the header in the middle of the SL-driver row to column 7 (estimate): 600 um of
* 10 um TopMetal1
xvpgm VPGMH VPGM Rparasitic r=1.1

* word-line sense, high while any WWL is above an NMOS threshold
XMW1 WLA1 WWL0 VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four in series, light load
XMW2 WLA2 WWL1 WLA1 VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four in series, light load
XMW3 WLA3 WWL2 WLA2 VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four in series, light load
XMW4 WLOFF WWL3 WLA3 VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four in series, light load
XMW5 WLOFF WWL0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMW6 WLOFF WWL1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMW7 WLOFF WWL2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMW8 WLOFF WWL3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMW9 WLANY WLOFF VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight interlock gates
XMW10 WLANY WLOFF VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of XMW9

* release of each SL driver, SLREL or any WWL up
* Every SL driver is released while a WWL is up, whatever the sequencer asks. A pulse cut short by
* reset drops SLREL with the rest, and a column clamped while the program current still returns
* through the array ground drives several hundred uA through its fuse in the selected row.
XMR0A RA0 SLREL0 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR0B RELB0 WLANY RA0 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR0C RELB0 SLREL0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR0D RELB0 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR0E REL0 RELB0 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR0F REL0 RELB0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR1A RA1 SLREL1 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR1B RELB1 WLANY RA1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR1C RELB1 SLREL1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR1D RELB1 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR1E REL1 RELB1 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR1F REL1 RELB1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR2A RA2 SLREL2 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR2B RELB2 WLANY RA2 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR2C RELB2 SLREL2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR2D RELB2 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR2E REL2 RELB2 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR2F REL2 RELB2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR3A RA3 SLREL3 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR3B RELB3 WLANY RA3 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR3C RELB3 SLREL3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR3D RELB3 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR3E REL3 RELB3 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR3F REL3 RELB3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR4A RA4 SLREL4 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR4B RELB4 WLANY RA4 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR4C RELB4 SLREL4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR4D RELB4 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR4E REL4 RELB4 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR4F REL4 RELB4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR5A RA5 SLREL5 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR5B RELB5 WLANY RA5 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR5C RELB5 SLREL5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR5D RELB5 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR5E REL5 RELB5 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR5F REL5 RELB5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR6A RA6 SLREL6 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR6B RELB6 WLANY RA6 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR6C RELB6 SLREL6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR6D RELB6 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR6E REL6 RELB6 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR6F REL6 RELB6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS
XMR7A RA7 SLREL7 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR7B RELB7 WLANY RA7 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR, drives the bleed gate
XMR7C RELB7 SLREL7 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR7D RELB7 WLANY VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMR7E REL7 RELB7 VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the release gates
XMR7F REL7 RELB7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of the PMOS

* SL drivers
xsl0 SLEN0 SLENB0 REL0 RELB0 LOADB SLD0 VPGM VDD VSS squef_sldrv
xsl1 SLEN1 SLENB1 REL1 RELB1 LOADB SLD1 VPGM VDD VSS squef_sldrv
xsl2 SLEN2 SLENB2 REL2 RELB2 LOADB SLD2 VPGM VDD VSS squef_sldrv
xsl3 SLEN3 SLENB3 REL3 RELB3 LOADB SLD3 VPGM VDD VSS squef_sldrv
xsl4 SLEN4 SLENB4 REL4 RELB4 LOADB SLD4 VPGM VDD VSS squef_sldrv
xsl5 SLEN5 SLENB5 REL5 RELB5 LOADB SLD5 VPGM VDD VSS squef_sldrv
xsl6 SLEN6 SLENB6 REL6 RELB6 LOADB SLD6 VPGM VDD VSS squef_sldrv
xsl7 SLEN7 SLENB7 REL7 RELB7 LOADB SLD7 VPGM VDD VSS squef_sldrv

* SL straps, driver to row 3 (estimate, 0.75 Ohm a cell pitch)
* The first link also carries the drawn wiring that the capacitance-only extractions leave out: 0.52
* Ohm in the SL driver and 1.45 Ohm on the cell's side of the fuse, at typical sheet and cut values.
xstrap0_0 SLD0 SL0_0 Rparasitic r=2.72
xstrap0_1 SL0_0 SL0_1 Rparasitic r=0.75
xstrap0_2 SL0_1 SL0_2 Rparasitic r=0.75
xstrap0_3 SL0_2 SL0_3 Rparasitic r=0.75
xstrap1_0 SLD1 SL1_0 Rparasitic r=2.72
xstrap1_1 SL1_0 SL1_1 Rparasitic r=0.75
xstrap1_2 SL1_1 SL1_2 Rparasitic r=0.75
xstrap1_3 SL1_2 SL1_3 Rparasitic r=0.75
xstrap2_0 SLD2 SL2_0 Rparasitic r=2.72
xstrap2_1 SL2_0 SL2_1 Rparasitic r=0.75
xstrap2_2 SL2_1 SL2_2 Rparasitic r=0.75
xstrap2_3 SL2_2 SL2_3 Rparasitic r=0.75
xstrap3_0 SLD3 SL3_0 Rparasitic r=2.72
xstrap3_1 SL3_0 SL3_1 Rparasitic r=0.75
xstrap3_2 SL3_1 SL3_2 Rparasitic r=0.75
xstrap3_3 SL3_2 SL3_3 Rparasitic r=0.75
xstrap4_0 SLD4 SL4_0 Rparasitic r=2.72
xstrap4_1 SL4_0 SL4_1 Rparasitic r=0.75
xstrap4_2 SL4_1 SL4_2 Rparasitic r=0.75
xstrap4_3 SL4_2 SL4_3 Rparasitic r=0.75
xstrap5_0 SLD5 SL5_0 Rparasitic r=2.72
xstrap5_1 SL5_0 SL5_1 Rparasitic r=0.75
xstrap5_2 SL5_1 SL5_2 Rparasitic r=0.75
xstrap5_3 SL5_2 SL5_3 Rparasitic r=0.75
xstrap6_0 SLD6 SL6_0 Rparasitic r=2.72
xstrap6_1 SL6_0 SL6_1 Rparasitic r=0.75
xstrap6_2 SL6_1 SL6_2 Rparasitic r=0.75
xstrap6_3 SL6_2 SL6_3 Rparasitic r=0.75
xstrap7_0 SLD7 SL7_0 Rparasitic r=2.72
xstrap7_1 SL7_0 SL7_1 Rparasitic r=0.75
xstrap7_2 SL7_1 SL7_2 Rparasitic r=0.75
xstrap7_3 SL7_2 SL7_3 Rparasitic r=0.75

* array ground, a rail from the VSS tap past column 7 (estimate, 3 Ohm in all)
xvss0 VSS VSSB0 Rparasitic r=0.375
xvss1 VSSB0 VSSB1 Rparasitic r=0.375
xvss2 VSSB1 VSSB2 Rparasitic r=0.375
xvss3 VSSB2 VSSB3 Rparasitic r=0.375
xvss4 VSSB3 VSSB4 Rparasitic r=0.375
xvss5 VSSB4 VSSB5 Rparasitic r=0.375
xvss6 VSSB5 VSSB6 Rparasitic r=0.375
xvss7 VSSB6 VSSB7 Rparasitic r=0.375

* drawn return of each column, row 3's source strips, VSSB bus and trunk (program-loop script)
xvsscol0 VSSB0 VSSC0 Rparasitic r=0.895
xvsscol1 VSSB1 VSSC1 Rparasitic r=0.895
xvsscol2 VSSB2 VSSC2 Rparasitic r=0.895
xvsscol3 VSSB3 VSSC3 Rparasitic r=0.895
xvsscol4 VSSB4 VSSC4 Rparasitic r=0.895
xvsscol5 VSSB5 VSSC5 Rparasitic r=0.895
xvsscol6 VSSB6 VSSC6 Rparasitic r=0.895
xvsscol7 VSSB7 VSSC7 Rparasitic r=0.895

* fuse states, set by the bench
xf_r0c0 SL0_0 FT0_0 squef_fuse r={fuse_r0c0} rblow={blow_r0c0}
xf_r0c1 SL1_0 FT0_1 squef_fuse r={fuse_r0c1} rblow={blow_r0c1}
xf_r0c2 SL2_0 FT0_2 squef_fuse r={fuse_r0c2} rblow={blow_r0c2}
xf_r0c3 SL3_0 FT0_3 squef_fuse r={fuse_r0c3} rblow={blow_r0c3}
xf_r0c4 SL4_0 FT0_4 squef_fuse r={fuse_r0c4} rblow={blow_r0c4}
xf_r0c5 SL5_0 FT0_5 squef_fuse r={fuse_r0c5} rblow={blow_r0c5}
xf_r0c6 SL6_0 FT0_6 squef_fuse r={fuse_r0c6} rblow={blow_r0c6}
xf_r0c7 SL7_0 FT0_7 squef_fuse r={fuse_r0c7} rblow={blow_r0c7}
xf_r1c0 SL0_1 FT1_0 squef_fuse r={fuse_r1c0} rblow={blow_r1c0}
xf_r1c1 SL1_1 FT1_1 squef_fuse r={fuse_r1c1} rblow={blow_r1c1}
xf_r1c2 SL2_1 FT1_2 squef_fuse r={fuse_r1c2} rblow={blow_r1c2}
xf_r1c3 SL3_1 FT1_3 squef_fuse r={fuse_r1c3} rblow={blow_r1c3}
xf_r1c4 SL4_1 FT1_4 squef_fuse r={fuse_r1c4} rblow={blow_r1c4}
xf_r1c5 SL5_1 FT1_5 squef_fuse r={fuse_r1c5} rblow={blow_r1c5}
xf_r1c6 SL6_1 FT1_6 squef_fuse r={fuse_r1c6} rblow={blow_r1c6}
xf_r1c7 SL7_1 FT1_7 squef_fuse r={fuse_r1c7} rblow={blow_r1c7}
xf_r2c0 SL0_2 FT2_0 squef_fuse r={fuse_r2c0} rblow={blow_r2c0}
xf_r2c1 SL1_2 FT2_1 squef_fuse r={fuse_r2c1} rblow={blow_r2c1}
xf_r2c2 SL2_2 FT2_2 squef_fuse r={fuse_r2c2} rblow={blow_r2c2}
xf_r2c3 SL3_2 FT2_3 squef_fuse r={fuse_r2c3} rblow={blow_r2c3}
xf_r2c4 SL4_2 FT2_4 squef_fuse r={fuse_r2c4} rblow={blow_r2c4}
xf_r2c5 SL5_2 FT2_5 squef_fuse r={fuse_r2c5} rblow={blow_r2c5}
xf_r2c6 SL6_2 FT2_6 squef_fuse r={fuse_r2c6} rblow={blow_r2c6}
xf_r2c7 SL7_2 FT2_7 squef_fuse r={fuse_r2c7} rblow={blow_r2c7}
xf_r3c0 SL0_3 FT3_0 squef_fuse r={fuse_r3c0} rblow={blow_r3c0}
xf_r3c1 SL1_3 FT3_1 squef_fuse r={fuse_r3c1} rblow={blow_r3c1}
xf_r3c2 SL2_3 FT3_2 squef_fuse r={fuse_r3c2} rblow={blow_r3c2}
xf_r3c3 SL3_3 FT3_3 squef_fuse r={fuse_r3c3} rblow={blow_r3c3}
xf_r3c4 SL4_3 FT3_4 squef_fuse r={fuse_r3c4} rblow={blow_r3c4}
xf_r3c5 SL5_3 FT3_5 squef_fuse r={fuse_r3c5} rblow={blow_r3c5}
xf_r3c6 SL6_3 FT3_6 squef_fuse r={fuse_r3c6} rblow={blow_r3c6}
xf_r3c7 SL7_3 FT3_7 squef_fuse r={fuse_r3c7} rblow={blow_r3c7}

* drawn column
xcore FT0_0 FT1_0 FT2_0 FT3_0 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 PCG LOADB SAEN VSEL VSELB VREF
+ Q0 DOUT0 VDD VDDC VSS VSSC0 squef_core

* other columns
xcol1 FT0_1 FT1_1 FT2_1 FT3_1 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q1 DOUT1
+ VDD VDDC VSS VSSC1 squef_col
xcol2 FT0_2 FT1_2 FT2_2 FT3_2 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q2 DOUT2
+ VDD VDDC VSS VSSC2 squef_col
xcol3 FT0_3 FT1_3 FT2_3 FT3_3 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q3 DOUT3
+ VDD VDDC VSS VSSC3 squef_col
xcol4 FT0_4 FT1_4 FT2_4 FT3_4 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q4 DOUT4
+ VDD VDDC VSS VSSC4 squef_col
xcol5 FT0_5 FT1_5 FT2_5 FT3_5 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q5 DOUT5
+ VDD VDDC VSS VSSC5 squef_col
xcol6 FT0_6 FT1_6 FT2_6 FT3_6 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q6 DOUT6
+ VDD VDDC VSS VSSC6 squef_col
xcol7 FT0_7 FT1_7 FT2_7 FT3_7 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q7 DOUT7
+ VDD VDDC VSS VSSC7 squef_col

* VREF wire across eight columns (estimate)
cwire_vref VREF VSS 30f

.ends squef_array
