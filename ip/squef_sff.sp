* squef_sff bit-line sense flip-flop

.subckt squef_sff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS

* bit-line precharge
xprecharge BL PCG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties the 0.26 pF bit line in under 1 ns

* bit-line load, same switch and unit drawing as the VREF string
xload LOADTOP LOADB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 340 Ohm at ss, matched by the string switch
xunit1 LOADTOP L1 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit2 L1 L2 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit3 L2 L3 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit4 L3 L4 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit5 L4 L5 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit6 L5 L6 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit7 L6 L7 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit8 L7 BL VSS rppd w=2u l=7.45u ; 1 kOhm unit

* enable chain
xsaenn SAENB SAEN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives both isolation gates in about 0.3 ns
xsaenp SAENB SAEN VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges
xdelayn SAEND SAENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load, sets the isolation lead
xdelayp SAEND SAENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load, sets the isolation lead
xfiren FIREB SAEND VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives tail and four resets
xfirep FIREB SAEND VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS for equal edges

* Isolate both inputs on their own capacitors before the tail turns on. Without it the kick of
* the other seven flip-flops on the shared VREF moves the threshold with the data in their columns.
xisobln BL SAENB GBL VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, its channel charge on VREF times eight sets the offset
xisoblp BL SAEN GBL VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, passes the 2.1 V end of the input range
xisorefn VREF SAENB GREF VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as the bit-line side
xisorefp VREF SAEN GREF VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as the bit-line side
xholdbl GBL VSS cap_cmim w=5u l=5u ; 38 fF, keeps the common-mode kick of the gates near 0.3 V
xholdref GREF VSS cap_cmim w=5u l=5u ; 38 fF, keeps the common-mode kick of the gates near 0.3 V

* StrongARM input stage
xtail TAIL FIREB VDD VDD sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak on purpose, keeps the input overdrive low
xinbl P0 GBL TAIL VDD sg13_hv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; area for offset, about 5 mV sigma in all
xinref P1 GREF TAIL VDD sg13_hv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; area for offset, about 5 mV sigma in all

* cross-coupled pair
xlatchp0 SA0 SA1 P0 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration gain
xlatchp1 SA1 SA0 P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration gain
xlatchn0 SA0 SA1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the losing side low
xlatchn1 SA1 SA0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the losing side low

* reset to VSS
xrst0 SA0 FIREB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears an output within 1 ns
xrst1 SA1 FIREB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears an output within 1 ns
xrstp0 P0 FIREB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the stored input charge
xrstp1 P1 FIREB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the stored input charge

* output inverters
xinv0n S0B SA0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold above VDD/2 rejects the losing side
xinv0p S0B SA0 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; threshold above VDD/2 rejects the losing side
xinv1n S1B SA1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold above VDD/2 rejects the losing side
xinv1p S1B SA1 VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; threshold above VDD/2 rejects the losing side

* NAND SR latch
xnq1 Q S1B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the compare and DOUT stage
xnq2 Q QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the compare and DOUT stage
xnq3 Q S1B NQ VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked pair, twice the inverter NMOS
xnq4 NQ QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked pair, twice the inverter NMOS
xnqb1 QB S0B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the Q side
xnqb2 QB Q VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the Q side
xnqb3 QB S0B NQB VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the Q side
xnqb4 NQB Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the Q side

* down shift to VDDC
xdoutn DOUT QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; full VDD on the gate makes it strong
xdoutp DOUT QB VDDC VDDC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only VDDC of gate drive at 1.08 V and -40 C

.ends squef_sff
