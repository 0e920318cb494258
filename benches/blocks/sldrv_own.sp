SQUEF SL driver, read path and program current

* Two drawn drivers, each on a column of four cells. The read driver holds SL low while row 3 is
* read at the read threshold. The program driver pulls its SL to VPGM through row 3's 100 Ohm fuse
* into that cell's program NMOS, with the header on. Both fuses keep their resistance (rblow equal
* to r), so that the figures are the settled values of an intact cell.
.option noopiter rshunt=1e9
.include ../../ip/squef_bit.sp
.include ../../ip/squef_fuse.sp

* Level-shifter output stage, the source of every driver input in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shifter_out

* Column of four cells with the strap estimate of the array, 0.75 Ohm a cell pitch
.subckt column SL BL0 BL1 BL2 BL3 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VSSB r3=100
xs0 SL s0 Rparasitic r=0.75
xs1 s0 s1 Rparasitic r=0.75
xs2 s1 s2 Rparasitic r=0.75
xs3 s2 s3 Rparasitic r=0.75
xf0 s0 ft0 squef_fuse r=100 rblow=100
xf1 s1 ft1 squef_fuse r=100 rblow=100
xf2 s2 ft2 squef_fuse r=100 rblow=100
vsense s3 s3m 0
xf3 s3m ft3 squef_fuse r={r3} rblow={r3}
xb0 ft0 BL0 RWL0 WWL0 VSSB squef_bit
xb1 ft1 BL1 RWL1 WWL1 VSSB squef_bit
xb2 ft2 BL2 RWL2 WWL2 VSSB squef_bit
xb3 ft3 BL3 RWL3 WWL3 VSSB squef_bit
.ends column

* Program header as placed in the array, its gate held at a level
.subckt header VPGM G VDD
xm VPGM G VDD VDD sg13_hv_pmos w=1360u l=0.4u ng=136 as=261.3p ad=258.4p ps=1432.26u pd=1411.68u
.ends header

* supplies
vvdd vdd 0 {vdd}

* Control inputs of the output stages, inverted, with 0.5 ns edges. The read driver's loads turn
* on at 5 ns. The program driver is released at 5 ns and SLEN rises at 20 ns.
vrload rload_in 0 pwl(0 0 5n 0 5.5n {vdd})
vpsl psl_in 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vpslb pslb_in 0 pwl(0 0 20n 0 20.5n {vdd})
vprel prel_in 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
vprelb prelb_in 0 pwl(0 0 5n 0 5.5n {vdd})

* Output stages: the read driver's SLEN and SLREL held low, its LOADB falling at 5 ns
xrsl vdd rslen vdd 0 shifter_out
xrslb 0 rslenb vdd 0 shifter_out
xrrel vdd rslrel vdd 0 shifter_out
xrrelb 0 rslrelb vdd 0 shifter_out
xrload rload_in rloadb vdd 0 shifter_out
xpsl psl_in pslen vdd 0 shifter_out
xpslb pslb_in pslenb vdd 0 shifter_out
xprel prel_in pslrel vdd 0 shifter_out
xprelb prelb_in pslrelb vdd 0 shifter_out
xpload 0 ploadb vdd 0 shifter_out

* Read: row 3 at the read threshold, its BL on one load strip, the header off
xrd rslen rslenb rslrel rslrelb rloadb rsl rvpgm vdd 0 squef_sldrv
xrhdr rvpgm vdd vdd header
xrcol rsl 0 0 0 rbl 0 0 0 vdd 0 0 0 0 0 column r3=1.6k
xrbl rbl vdd 0 rppd w=1u l=30.7u

* Program: row 3's program NMOS on, the array ground through its rail estimate to column 7. The
* extraction holds no wire resistance, so the drawn loop's wiring at 27 C (scripts/program_loop.py,
* typical sheet and cut values) is added in two parts: the driver, strip heads, N bus and drain
* strips on SL, and the source strips, VSSB bus and trunk under the program NMOS.
xpd pslen pslenb pslrel pslrelb ploadb psl pvpgm vdd 0 squef_sldrv
xphdr pvpgm 0 vdd header
xpwire psl pslc Rparasitic r=1.97
xpcol pslc 0 0 0 0 0 0 0 0 0 0 0 vdd pvssbc column r3=100
xpreturn pvssbc pvssb Rparasitic r=0.895
xpvss pvssb 0 Rparasitic r=3

.control
set num_threads=1
option method=gear reltol=1e-4
save v(psl_in) v(rsl) v(rbl) v(xrcol.ft3) v(xrcol.xb3.n) v(pvpgm) v(psl) v(xpcol.s3) v(xpcol.ft3) v(xpcol.xb3.n) v(pvssbc) v(vdd) v.xrcol.vsense#branch v.xpcol.vsense#branch
echo "sldrv: running 130 ns"
tran 0.5n 130n

* Read path at 40 ns: read NMOS plus SL pull-down, as in the read-path budget
let rread_ohm = -1
let iread = 1
meas tran vbl find v(rbl) at=40n
meas tran vn find v(xrcol.xb3.n) at=40n
meas tran vsl find v(rsl) at=40n
meas tran iread find v.xrcol.vsense#branch at=40n
* The sense source's current runs from the cell up to SL, so it reads negative
if iread lt 0
  let rread_ohm = -(vbl - vn + vsl)/iread
  let iread_ua = -iread*1e6
  echo "rread_ohm = $&rread_ohm"
  echo "iread_ua = $&iread_ua"
end

* Program current at 120 ns, and what each part of the loop drops
let ipgm = -1
meas tran ipgm find v.xpcol.vsense#branch at=120n
meas tran vpg find v(pvpgm) at=120n
meas tran vslp find v(psl) at=120n
meas tran vs3 find v(xpcol.s3) at=120n
meas tran vnp find v(xpcol.xb3.n) at=120n
meas tran vsrc find v(pvssbc) at=120n
if ipgm gt 0
  let isl_ma = ipgm*1e3
  let rheader_ohm = (v(vdd)[0] - vpg)/ipgm
  let rpullup_ohm = (vpg - vslp)/ipgm
  let rprogram_ohm = (vnp - vsrc)/ipgm
  echo "isl_ma = $&isl_ma"
  echo "rheader_ohm = $&rheader_ohm"
  echo "rpullup_ohm = $&rpullup_ohm"
  echo "rprogram_ohm = $&rprogram_ohm"
end

* SL rise, SLEN input to 90 % of the settled current
let i90 = 0.9*ipgm
let vmid = v(vdd)[0]/2
meas tran tsl trig v(psl_in) val=$&vmid fall=1 targ v.xpcol.vsense#branch val=$&i90 rise=1
let sl_rise_ns = tsl*1e9
echo "sl_rise_ns = $&sl_rise_ns"
.endc
.end
