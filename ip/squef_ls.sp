* SQUEF level shifter

.subckt squef_ls IN INB OK OKB OUT OUTB VDD VSS

* input pair
XM1 XB IN EN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; beats the latch with 0.3 V overdrive at sf -40 C
XM2 X INB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM1
XM3 EN OK VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice XM1 to keep its delay

* latch
XM4 XB X VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long and weak so 1.08 V inputs win
XM5 X XB VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches XM4

* OK forcing
* OK low cuts the IN side and pulls X low, so a latch that powered up set is reset, not only masked.
* OKB comes from the power-on detector, shared by every shifter.
XM8 X OKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; several times XM5 at every corner
* EN is held at VDD while OK is low, so XM1 stays off whatever IN does and EN does not float. A
* floating EN in every forced shifter was one cause of the stalled power-up transients.
XM13 EN OK VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, only defines the node

* outputs
* The PMOS are 0.45 um long, not the 0.4 um minimum, to keep the drawn gate and drain wires apart.
XM9 OUT XB VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives a driver input, small for leakage
XM10 OUT XB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XM9 for a centred threshold
XM11 OUTB X VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XM9
XM12 OUTB X VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XM10

.ends squef_ls
