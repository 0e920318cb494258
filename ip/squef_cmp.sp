* squef_cmp program-verify compare

.subckt squef_cmp PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6
+ PDB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CMPEN PFB VDD VDDC VSS

* enable phases
* The precharge and the foot follow CMPEN two inverters late, so the latch closes before
* the dynamic node starts to rise again.
xenbn CMPENB CMPEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch clocks and the delay stage
xenbp CMPENB CMPEN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges
xendn CMPEND CMPENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the precharge and foot gates
xendp CMPEND CMPENB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for equal edges

* precharge, keeper and foot
xprecharge DYN CMPEND VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; restores the node within 1 ns at ss with the drawn wiring, DYN and FOOT through a failed leg
xkeeper DYN VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few uA, far above the leakage of the legs and far below one leg
xfoot FOOT CMPEND VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; shared by every leg, keeps one leg's stack resistance low

* bit 0
xqinvn0 QB0 Q0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp0 QB0 Q0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd0 DYN PD0 HIGH0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq0 HIGH0 QB0 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd0 DYN PDB0 LOW0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq0 LOW0 Q0 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 1
xqinvn1 QB1 Q1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp1 QB1 Q1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd1 DYN PD1 HIGH1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq1 HIGH1 QB1 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd1 DYN PDB1 LOW1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq1 LOW1 Q1 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 2
xqinvn2 QB2 Q2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp2 QB2 Q2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd2 DYN PD2 HIGH2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq2 HIGH2 QB2 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd2 DYN PDB2 LOW2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq2 LOW2 Q2 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 3
xqinvn3 QB3 Q3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp3 QB3 Q3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd3 DYN PD3 HIGH3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq3 HIGH3 QB3 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd3 DYN PDB3 LOW3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq3 LOW3 Q3 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 4
xqinvn4 QB4 Q4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp4 QB4 Q4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd4 DYN PD4 HIGH4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq4 HIGH4 QB4 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd4 DYN PDB4 LOW4 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq4 LOW4 Q4 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 5
xqinvn5 QB5 Q5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp5 QB5 Q5 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd5 DYN PD5 HIGH5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq5 HIGH5 QB5 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd5 DYN PDB5 LOW5 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq5 LOW5 Q5 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 6
xqinvn6 QB6 Q6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp6 QB6 Q6 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd6 DYN PD6 HIGH6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq6 HIGH6 QB6 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd6 DYN PDB6 LOW6 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq6 LOW6 Q6 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* bit 7
xqinvn7 QB7 Q7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one leg gate
xqinvp7 QB7 Q7 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xhighpd7 DYN PD7 HIGH7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD high and Q low, over 100 uA at ss
xhighq7 HIGH7 QB7 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg
xlowpd7 DYN PDB7 LOW7 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; leg of PD low and Q high, same as the other
xlowq7 LOW7 Q7 FOOT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second device of the same leg

* mismatch inverter
xmissn MISS DYN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near VDD/2
xmissp MISS DYN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold near VDD/2

* verdict latch, open while CMPEN is high
xpassn MISS CMPEN HELD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the verdict within 1 ns
xpassp MISS CMPENB HELD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes a high verdict at full VDD
xheldn HELDB HELD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; loads only the feedback gates
xheldp HELDB HELD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for equal edges
xbackp BACKP HELDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, off while the latch is open
xbackpen HELD CMPEN BACKP VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, off while the latch is open
xbacknen HELD CMPENB BACKN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, off while the latch is open
xbackn BACKN HELDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, off while the latch is open

* down shift to VDDC
xpfbn PFB HELD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; full VDD on the gate makes it strong
xpfbp PFB HELD VDDC VDDC sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; only VDDC of gate drive at 1.08 V and -40 C

.ends squef_cmp
