* squef_vref shared sense reference

.subckt squef_vref LOADB PCG VSEL VSELB VREF VDD VSS

* string switch, same as the bit-line load switch
xswitch STRTOP LOADB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matches the load switch

* twelve-unit string, S2 read tap, S5 verify tap
xunit12 STRTOP S11 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit11 S11 S10 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit10 S10 S9 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit9 S9 S8 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit8 S8 S7 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit7 S7 S6 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit6 S6 S5 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit5 S5 S4 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit4 S4 S3 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit3 S3 S2 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit2 S2 S1 VSS rppd w=2u l=7.45u ; 1 kOhm unit
xunit1 S1 VSS VSS rppd w=2u l=7.45u ; 1 kOhm unit

* read tap gate
xreadn VREF VSELB S2 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 400 Ohm, small beside the 1.7 kOhm tap
xreadp VREF VSEL S2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; off at the read tap, kept so both taps load VREF alike

* verify tap gate
xverifyn VREF VSEL S5 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the tap at low VDD
xverifyp VREF VSELB S5 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the tap at high VDD

* precharge
xprecharge VREF PCG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties about 0.8 pF within 5 ns

* decoupling
xdecap VREF VSS cap_cmim w=14u l=14u ; 0.30 pF, sets the read tap within 1% at SAEN with wcs passives

.ends squef_vref
