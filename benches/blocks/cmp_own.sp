SQUEF drawn compare with its neighbours, every PD and Q pair of leg 7

* Leg 7 is the slice farthest from the precharge and keeper. The other seven legs hold 0x5A
* matched, so a high leg and a low leg of each kind are off. Leg 7 goes through its four pairs,
* one evaluation each: PD 0 Q 0 (pass), PD 1 Q 0 (fail), PD 1 Q 1 (pass), PD 0 Q 1 (fail). The
* verdicts alternate, so each one must turn the latch over.
.param tcmp=40n t0=20n

* Level-shifter output stage, the source of PD, PDB and CMPEN in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shifter_out

* Output NAND of the flip-flop's SR latch, the source of Q, with its other input held high and
* the gates of the latch's other NAND as its load
.subckt latch_out IN OUT VDD VSS
xp1 OUT IN VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 OUT VDD VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 OUT IN MID VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 MID VDD VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp OTHER OUT VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln OTHER OUT VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends latch_out

* Supplies at the corner
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* Stage inputs, inverted, with 0.5 ns edges. The static bits' stages sit on DC levels.
.param e1={t0} e2={t0+tcmp} e3={t0+2*tcmp} e4={t0+3*tcmp}
vcmpen cmpen_in 0 pwl(0 {vdd} {e1} {vdd} {e1+0.5n} 0 {e1+20n} 0 {e1+20.5n} {vdd}
+ {e2} {vdd} {e2+0.5n} 0 {e2+20n} 0 {e2+20.5n} {vdd} {e3} {vdd} {e3+0.5n} 0 {e3+20n} 0 {e3+20.5n} {vdd}
+ {e4} {vdd} {e4+0.5n} 0 {e4+20n} 0 {e4+20.5n} {vdd})
vpd7 pd7_in 0 pwl(0 {vdd} {e2-10n} {vdd} {e2-9.5n} 0 {e4-10n} 0 {e4-9.5n} {vdd})
vpdb7 pdb7_in 0 pwl(0 0 {e2-10n} 0 {e2-9.5n} {vdd} {e4-10n} {vdd} {e4-9.5n} 0)
vq7 q7_in 0 pwl(0 {vdd} {e3-10n} {vdd} {e3-9.5n} 0)
vhigh high_in 0 0
vlow low_in 0 {vdd}

* Program data: bits 1, 3, 4 and 6 set
xpd0 high_in pd0 vdd 0 shifter_out
xpdb0 low_in pdb0 vdd 0 shifter_out
xpd1 low_in pd1 vdd 0 shifter_out
xpdb1 high_in pdb1 vdd 0 shifter_out
xpd2 high_in pd2 vdd 0 shifter_out
xpdb2 low_in pdb2 vdd 0 shifter_out
xpd3 low_in pd3 vdd 0 shifter_out
xpdb3 high_in pdb3 vdd 0 shifter_out
xpd4 low_in pd4 vdd 0 shifter_out
xpdb4 high_in pdb4 vdd 0 shifter_out
xpd5 high_in pd5 vdd 0 shifter_out
xpdb5 low_in pdb5 vdd 0 shifter_out
xpd6 low_in pd6 vdd 0 shifter_out
xpdb6 high_in pdb6 vdd 0 shifter_out
xpd7 pd7_in pd7 vdd 0 shifter_out
xpdb7 pdb7_in pdb7 vdd 0 shifter_out
xcmpen cmpen_in cmpen vdd 0 shifter_out

* Read data from the eight flip-flops, matching the program data but for leg 7
xq0 high_in q0 vdd 0 latch_out
xq1 low_in q1 vdd 0 latch_out
xq2 high_in q2 vdd 0 latch_out
xq3 low_in q3 vdd 0 latch_out
xq4 low_in q4 vdd 0 latch_out
xq5 high_in q5 vdd 0 latch_out
xq6 low_in q6 vdd 0 latch_out
xq7 q7_in q7 vdd 0 latch_out

* Wires between the blocks (estimate): 15 fF on each shifter output, as the macro's control bus,
* and 30 fF on each Q for its run from the flip-flop to the compare
cwpd0 pd0 0 15f
cwpd1 pd1 0 15f
cwpd2 pd2 0 15f
cwpd3 pd3 0 15f
cwpd4 pd4 0 15f
cwpd5 pd5 0 15f
cwpd6 pd6 0 15f
cwpd7 pd7 0 15f
cwpdb0 pdb0 0 15f
cwpdb1 pdb1 0 15f
cwpdb2 pdb2 0 15f
cwpdb3 pdb3 0 15f
cwpdb4 pdb4 0 15f
cwpdb5 pdb5 0 15f
cwpdb6 pdb6 0 15f
cwpdb7 pdb7 0 15f
cwcmpen cmpen 0 15f
cwq0 q0 0 30f
cwq1 q1 0 30f
cwq2 q2 0 30f
cwq3 q3 0 30f
cwq4 q4 0 30f
cwq5 q5 0 30f
cwq6 q6 0 30f
cwq7 q7 0 30f

* Compare, its verdict into a kit buffer on VDDC as the sequencer takes it
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pdb6 pdb7 q0 q1 q2 q3 q4 q5 q6 q7 cmpen pfb vdd vddc 0 squef_cmp
xpfb pfb_core pfb vddc 0 sg13g2_buf_1

* Start the verdict latch at fail, so the first verify must turn it over
.ic v(xdut.held)={vdd} v(xdut.heldb)=0

.control
set num_threads=1
option reltol=1e-4
save v(cmpen) v(pfb) v(pfb_core) v(vdd) v(vddc) v(xdut.dyn) v(xdut.cmpend)
tran 0.5n 180n

* Check PFB and the buffer 15 ns after each evaluation ends. The data of the next evaluation
* change 5 ns before that, so the latch must hold its verdict against them.
meas tran vddc_level find v(vddc) at=1n
let half = vddc_level / 2
set expected = ( 1 0 1 0 )
let errors = 0
let checked = 0
let tpd = 0
let i = 0
foreach want $expected
  let start = 20n + i*40n
  let at = start + 35n
  let pv = -100
  let bv = -100
  meas tran pv find v(pfb) at=$&at
  meas tran bv find v(pfb_core) at=$&at
  if pv gt -100 and bv gt -100
    let checked = checked + 1
  end
  if $want eq 1
    let errors = errors + (pv lt half) + (bv lt half)
    meas tran verdict when v(pfb)=$&half rise=1 td=$&start
  else
    let errors = errors + (pv gt half) + (bv gt half)
    meas tran verdict when v(pfb)=$&half fall=1 td=$&start
  end
  meas tran enable when v(cmpen)=$&half rise=1 td=$&start
  if verdict - enable gt tpd
    let tpd = verdict - enable
  end
  let i = i + 1
end
let errors = errors + 2 * (4 - checked)

* Time the precharge after the first failed verdict, when DYN and FOOT both charge through leg 7
meas tran vdd_level find v(vdd) at=1n
let vdd_half = vdd_level / 2
let vdd_high = 0.9 * vdd_level
meas tran precharge_start when v(xdut.cmpend)=$&vdd_half fall=1 td=75n
meas tran precharge_end when v(xdut.dyn)=$&vdd_high rise=1 td=75n

* Report
let tpd_ns = tpd * 1e9
let precharge_ns = (precharge_end - precharge_start) * 1e9
echo errors = $&errors
echo tpd_ns = $&tpd_ns
echo precharge_ns = $&precharge_ns
.endc

.end
