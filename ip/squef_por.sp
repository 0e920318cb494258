* SQUEF power-on detector

.subckt squef_por VDDC PGMOK PGMOKB VDD VSS

* sense
* The release must track the level shifters' take-over, where a 2 um by 0.45 um input NMOS beats a
* PMOS latch with its gate at VSS. The sense devices are therefore of the shifters' own short length
* at the least width, so that they follow its corner and temperature, and four are stacked to make
* them weaker than the shifters' against the load, which sets the release about 90 mV above the
* take-over. Longer or wider sense devices tracked the shifters' corners worse.
XM1A NS1 VDDC VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; shifter input length, least width
XM1B NS2 VDDC NS1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XM1A
XM1C NS3 VDDC NS2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XM1A
XM1D S VDDC NS3 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XM1A

* load
* Every load gate sits on VSS, as the gate of a shifter's latch PMOS does, so the load follows that
* PMOS with VDD and corner. It carries about 0.6 uA once VDDC is up (ff, 3.6 V, 125 C). Keep the
* stack at five, because ten in series made the VDD-ramp transient fail to converge.
XM2 L1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; five in series, longest drawn
XM3 L2 VSS L1 VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; five in series, longest drawn
XM4 L3 VSS L2 VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; five in series, longest drawn
XM5 L4 VSS L3 VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; five in series, longest drawn
XM6 S VSS L4 VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; five in series, longest drawn

* start-up coupling
* S is tied to VDD by a capacitor so that PGMOK stays low while VDD ramps faster than the load can follow.
XC1 VDD S cap_cmim w=6u l=6u ; about 50 fF, ten times the node

* Schmitt trigger
* S crosses the first stage's threshold over tens of microseconds, so that stage is a Schmitt
* trigger, whose own feedback throws A over in nanoseconds and gives the detector its hysteresis.
* Keep feedback off S: a second sense NMOS switched in by A made a loop through that slow node, and
* the whole-macro power-up run stopped with 'timestep too small' as the loop took over.
* Every PMOS here is 0.45 um long, not the 0.4 um minimum, to keep the drawn gate and drain wires
* apart.
XM7 P1 S VDD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM8 A S P1 VDD sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM9 P1 A VSS VDD sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, so the release moves up by a few mV only
XM10 N1 S VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM11 A S N1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM12 N1 A VDD VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* output inverters
XM13 B A VDD VDD sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; taper
XM14 B A VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM15 PGMOK B VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 38 OK inputs, one per shifter
XM16 PGMOK B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XM15

* complement for the shifters' forcing devices
XM17 PGMOKB PGMOK VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 38 forcing gates of 0.5 um
XM18 PGMOKB PGMOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of XM17

.ends squef_por
