SQUEF compare, match and single-bit mismatch in both directions

.param vdd=3.3 vddc=1.2

* Supplies
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}
vvss vss 0 0

* Program data and read data
* Both hold 0x5A through 2 kOhm, about a level shifter or SR latch output. Bit 3 mismatches
* with Q3 low (1.5 us to 1.6 us and from 1.9 us on) and with PD3 low (1.7 us to 1.8 us).
* Each PD comes with its complement, as the shifter's two outputs give it.
rpd0 pd0 vss 2k
rpdb0 pdb0 vdd 2k
rq0 q0 vss 2k
rpd1 pd1 vdd 2k
rpdb1 pdb1 vss 2k
rq1 q1 vdd 2k
rpd2 pd2 vss 2k
rpdb2 pdb2 vdd 2k
rq2 q2 vss 2k
vpd3 pd3_source 0 pwl(0 {vdd} 1700n {vdd} 1701n 0 1800n 0 1801n {vdd})
rpd3 pd3_source pd3 2k
vpdb3 pdb3_source 0 pwl(0 0 1700n 0 1701n {vdd} 1800n {vdd} 1801n 0)
rpdb3 pdb3_source pdb3 2k
vq3 q3_source 0 pwl(0 {vdd} 1500n {vdd} 1501n 0 1600n 0 1601n {vdd} 1900n {vdd} 1901n 0)
rq3 q3_source q3 2k
rpd4 pd4 vdd 2k
rpdb4 pdb4 vss 2k
rq4 q4 vdd 2k
rpd5 pd5 vss 2k
rpdb5 pdb5 vdd 2k
rq5 q5 vss 2k
rpd6 pd6 vdd 2k
rpdb6 pdb6 vss 2k
rq6 q6 vdd 2k
rpd7 pd7 vss 2k
rpdb7 pdb7 vdd 2k
rq7 q7 vss 2k

* Compare enable
* Six 20 ns evaluations with 1 ns edges. Long idle stretches follow the first and the last
* verdict, so the standby current is taken once the internal nodes have settled.
vcmpen cmpen_source 0 pwl(0 0
+ 20n 0 21n {vdd} 40n {vdd} 41n 0
+ 1520n 0 1521n {vdd} 1540n {vdd} 1541n 0
+ 1620n 0 1621n {vdd} 1640n {vdd} 1641n 0
+ 1720n 0 1721n {vdd} 1740n {vdd} 1741n 0
+ 1820n 0 1821n {vdd} 1840n {vdd} 1841n 0
+ 1920n 0 1921n {vdd} 1940n {vdd} 1941n 0)
rcmpen cmpen_source cmpen 1k

* Compare
xcmp pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pdb6 pdb7 q0 q1 q2 q3 q4 q5 q6 q7 cmpen pfb vdd vddc vss squef_cmp
cpfb pfb vss 20f

* Start the verdict latch at fail, so the first verify must turn it over
.ic v(xcmp.held)={vdd} v(xcmp.heldb)=0

.control
set num_threads=1
option reltol=1e-4 method=gear
save cmpen pfb vdd vddc vvdd#branch vvddc#branch
tran 0.5n 3.5u

* Take the thresholds
meas tran vdd_level find v(vdd) at=1n
meas tran vddc_level find v(vddc) at=1n
let vdd_half = vdd_level / 2
let vddc_half = vddc_level / 2

* Read each held verdict
* Each verdict is read 50 ns after its evaluation ends, so the latch must hold it.
meas tran pfb1 find v(pfb) at=90n
meas tran pfb2 find v(pfb) at=1590n
meas tran pfb3 find v(pfb) at=1690n
meas tran pfb4 find v(pfb) at=1790n
meas tran pfb5 find v(pfb) at=1890n
meas tran pfb6 find v(pfb) at=1990n
let errors = (pfb1 lt vddc_half) + (pfb2 gt vddc_half) + (pfb3 lt vddc_half) + (pfb4 gt vddc_half) + (pfb5 lt vddc_half) + (pfb6 gt vddc_half)

* Time every verdict that turns over or fails
let tpd = 0
meas tran start2 when v(cmpen)=$&vdd_half rise=1 td=1510n
meas tran verdict2 when v(pfb)=$&vddc_half fall=1 td=1510n
if verdict2 - start2 gt tpd
  let tpd = verdict2 - start2
end
meas tran start3 when v(cmpen)=$&vdd_half rise=1 td=1610n
meas tran verdict3 when v(pfb)=$&vddc_half rise=1 td=1610n
if verdict3 - start3 gt tpd
  let tpd = verdict3 - start3
end
meas tran start4 when v(cmpen)=$&vdd_half rise=1 td=1710n
meas tran verdict4 when v(pfb)=$&vddc_half fall=1 td=1710n
if verdict4 - start4 gt tpd
  let tpd = verdict4 - start4
end
meas tran start5 when v(cmpen)=$&vdd_half rise=1 td=1810n
meas tran verdict5 when v(pfb)=$&vddc_half rise=1 td=1810n
if verdict5 - start5 gt tpd
  let tpd = verdict5 - start5
end
meas tran start6 when v(cmpen)=$&vdd_half rise=1 td=1910n
meas tran verdict6 when v(pfb)=$&vddc_half fall=1 td=1910n
if verdict6 - start6 gt tpd
  let tpd = verdict6 - start6
end

* Take the standby current with each verdict held
meas tran idle_pass avg i(vvdd) from=1000n to=1500n
meas tran idle_pass_core avg i(vvddc) from=1000n to=1500n
meas tran idle_fail avg i(vvdd) from=3000n to=3500n
meas tran idle_fail_core avg i(vvddc) from=3000n to=3500n
let idle = -idle_pass - idle_pass_core
if -idle_fail - idle_fail_core gt idle
  let idle = -idle_fail - idle_fail_core
end

* Report
let tpd_ns = tpd * 1e9
let idle_na = idle * 1e9
echo cmp_errors = $&errors
echo cmp_tpd_ns = $&tpd_ns
echo cmp_idle_na = $&idle_na
.endc

.end
