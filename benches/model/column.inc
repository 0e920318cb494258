* SQUEF model bench parts

* Level-shifter output stage, the source of PCG, LOADB, SAEN, VSEL and VSELB in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as in the macro's shifter
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the macro's shifter
.ends shifter_out

* Final stage of the RWL driver
.subckt row_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as in the macro's row driver
xn OUT IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as in the macro's row driver
.ends row_out

* One column: four cells on the bit line and their flip-flop
* Row 0 holds the state under a read, row 1 the state under a verify, rows 2 and 3 are intact. SL
* runs through the strap to an NMOS as wide as the SL driver's pull-down, held on.
.subckt model_column BL VREF RWL0 RWL1 PCG LOADB SAEN Q DOUT VDD VDDC VSS rread=100 rverify=100
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
xbit0 FT0 BL RWL0 VSS VSS squef_bit
xbit1 FT1 BL RWL1 VSS VSS squef_bit
xbit2 FT2 BL VSS VSS VSS squef_bit
xbit3 FT3 BL VSS VSS VSS squef_bit
xfuse0 SL0 FT0 squef_fuse r={rread} rblow={rread}
xfuse1 SL1 FT1 squef_fuse r={rverify} rblow={rverify}
xfuse2 SL2 FT2 squef_fuse r=100 rblow=100
xfuse3 SL3 FT3 squef_fuse r=100 rblow=100
xstrap0 SLD SL0 Rparasitic r=0.75
xstrap1 SL0 SL1 Rparasitic r=0.75
xstrap2 SL1 SL2 Rparasitic r=0.75
xstrap3 SL2 SL3 Rparasitic r=0.75
xpulldown SLD VDD VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; the SL driver's pull-down
xwire BL VSS cap_cmim w=6.7u l=6.7u ; 68 fF, the drawn bit-line wiring

* compare input on Q, one inverter and one leg
xcmpinvn QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in squef_cmp
xcmpinvp QB Q VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in squef_cmp
xcmpleg LEG Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in squef_cmp

* sequencer input on DOUT
xdq DQ DOUT VDDC VSS sg13g2_buf_1
.ends model_column
