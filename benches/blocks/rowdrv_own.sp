SQUEF row driver, word-line edges into a row of cells

.option noopiter rshunt=1e9
.include ../../ip/squef_bit.sp

* Level-shifter output stage, the source of every driver input in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shifter_out

* supply
vvdd vdd 0 {vdd}

* Control inputs of the output stages, inverted, with 0.5 ns edges: RWL is up from 5 ns to 45 ns,
* WWL from 60 ns to 200 ns
vrwl rwl_in 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 45n 0 45.5n {vdd})
vrwlb rwlb_in 0 pwl(0 0 5n 0 5.5n {vdd} 45n {vdd} 45.5n 0)
vwwl wwl_in 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 200n 0 200.5n {vdd})
vwwlb wwlb_in 0 pwl(0 0 60n 0 60.5n {vdd} 200n {vdd} 200.5n 0)
xrwlen rwl_in rwlen vdd 0 shifter_out
xrwlenb rwlb_in rwlenb vdd 0 shifter_out
xwwlen wwl_in wwlen vdd 0 shifter_out
xwwlenb wwlb_in wwlenb vdd 0 shifter_out

* drawn driver
xdut rwlen rwlenb wwlen wwlenb rwl wwl vdd 0 squef_rowdrv

* Word-line wire estimate of the array, eight cells at about 26 um pitch, then the eight cells'
* gates at the far end with their tops and bit lines at ground
xrw wwl wwlfar Rparasitic r=30
cww wwlfar 0 40f
xrr rwl rwlfar Rparasitic r=30
crr rwlfar 0 25f
xb0 0 0 rwlfar wwlfar 0 squef_bit
xb1 0 0 rwlfar wwlfar 0 squef_bit
xb2 0 0 rwlfar wwlfar 0 squef_bit
xb3 0 0 rwlfar wwlfar 0 squef_bit
xb4 0 0 rwlfar wwlfar 0 squef_bit
xb5 0 0 rwlfar wwlfar 0 squef_bit
xb6 0 0 rwlfar wwlfar 0 squef_bit
xb7 0 0 rwlfar wwlfar 0 squef_bit

.control
set num_threads=1
option method=gear reltol=1e-4
save v(rwl_in) v(wwl_in) v(rwlfar) v(wwlfar) v(vdd)
echo "rowdrv: running 300 ns"
tran 0.2n 300n

let vsup = v(vdd)[0]
let vmid = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* RWL at the far end, shifter input to 90 % up and to 10 % down
meas tran trwlup trig v(rwl_in) val=$&vmid fall=1 targ v(rwlfar) val=$&v90 rise=1
meas tran trwldown trig v(rwl_in) val=$&vmid rise=1 targ v(rwlfar) val=$&v10 fall=1
let rwl_up_ns = trwlup*1e9
let rwl_down_ns = trwldown*1e9
echo "rwl_up_ns = $&rwl_up_ns"
echo "rwl_down_ns = $&rwl_down_ns"

* WWL edges at the far end, 10 % to 90 %, and the delay to 90 % up
meas tran twr1 when v(wwlfar)=$&v10 rise=1
meas tran twr9 when v(wwlfar)=$&v90 rise=1
meas tran twf9 when v(wwlfar)=$&v90 fall=1
meas tran twf1 when v(wwlfar)=$&v10 fall=1
meas tran twwlup trig v(wwl_in) val=$&vmid fall=1 targ v(wwlfar) val=$&v90 rise=1
let wwl_rise_ns = (twr9 - twr1)*1e9
let wwl_fall_ns = (twf1 - twf9)*1e9
let wwl_up_ns = twwlup*1e9
echo "wwl_rise_ns = $&wwl_rise_ns"
echo "wwl_fall_ns = $&wwl_fall_ns"
echo "wwl_up_ns = $&wwl_up_ns"
.endc
.end
