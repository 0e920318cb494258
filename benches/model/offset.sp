SQUEF model bench, flip-flop offset and delay

* Each flip-flop sees its bit line and VREF from 100 Ohm sources. Eight sit at the read tap, each
* pair split by its own difference. Two more read a 5 kOhm and a 100 Ohm bit line against the read
* tap, each latch starting opposite, for the delay to DOUT.
.option noopiter reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* One flip-flop with its inputs, controls and loads
.subckt probe BLSRC REFSRC SAENSRC Q DOUT VDD VDDC VSS
rbl BLSRC BL 100
rref REFSRC VREF 100
rsaen SAENSRC SAEN 300
rpcg PCG VSS 300
rloadb LOADB VDD 300
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
xcmpinvn QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in squef_cmp
xcmpinvp QB Q VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in squef_cmp
xcmpleg LEG Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in squef_cmp
xdq DQ DOUT VDDC VSS sg13g2_buf_1
.ends probe

* SAEN, 10 ns high with 0.5 ns edges
vsaen saensrc 0 pwl(0 0 5n 0 5.5n {vdd} 15.5n {vdd} 16n 0)

* read tap
vblr0 blr0 0 {vread+diffread0/2}
vrefr0 refr0 0 {vread-diffread0/2}
vblr1 blr1 0 {vread+diffread1/2}
vrefr1 refr1 0 {vread-diffread1/2}
vblr2 blr2 0 {vread+diffread2/2}
vrefr2 refr2 0 {vread-diffread2/2}
vblr3 blr3 0 {vread+diffread3/2}
vrefr3 refr3 0 {vread-diffread3/2}
vblr4 blr4 0 {vread+diffread4/2}
vrefr4 refr4 0 {vread-diffread4/2}
vblr5 blr5 0 {vread+diffread5/2}
vrefr5 refr5 0 {vread-diffread5/2}
vblr6 blr6 0 {vread+diffread6/2}
vrefr6 refr6 0 {vread-diffread6/2}
vblr7 blr7 0 {vread+diffread7/2}
vrefr7 refr7 0 {vread-diffread7/2}
xr0 blr0 refr0 saensrc qr0 doutr0 vdd vddc 0 probe
xr1 blr1 refr1 saensrc qr1 doutr1 vdd vddc 0 probe
xr2 blr2 refr2 saensrc qr2 doutr2 vdd vddc 0 probe
xr3 blr3 refr3 saensrc qr3 doutr3 vdd vddc 0 probe
xr4 blr4 refr4 saensrc qr4 doutr4 vdd vddc 0 probe
xr5 blr5 refr5 saensrc qr5 doutr5 vdd vddc 0 probe
xr6 blr6 refr6 saensrc qr6 doutr6 vdd vddc 0 probe
xr7 blr7 refr7 saensrc qr7 doutr7 vdd vddc 0 probe

* normal reads for the delay
vblhigh blhigh 0 {vhigh}
vbllow bllow 0 {vlow}
vrefd refd 0 {vread}
xhigh blhigh refd saensrc qhigh douthigh vdd vddc 0 probe
xlow bllow refd saensrc qlow doutlow vdd vddc 0 probe

* Latch starts: the offset probes at 0, the delay probes opposite to their reads
.ic v(qr0)=0 v(xr0.xsff.qb)={vdd} v(qr1)=0 v(xr1.xsff.qb)={vdd}
.ic v(qr2)=0 v(xr2.xsff.qb)={vdd} v(qr3)=0 v(xr3.xsff.qb)={vdd}
.ic v(qr4)=0 v(xr4.xsff.qb)={vdd} v(qr5)=0 v(xr5.xsff.qb)={vdd}
.ic v(qr6)=0 v(xr6.xsff.qb)={vdd} v(qr7)=0 v(xr7.xsff.qb)={vdd}
.ic v(qhigh)=0 v(xhigh.xsff.qb)={vdd} v(qlow)={vdd} v(xlow.xsff.qb)=0

.control
set num_threads=1
save v(doutr0) v(doutr1) v(doutr2) v(doutr3) v(doutr4) v(doutr5) v(doutr6) v(doutr7)
+ v(douthigh) v(doutlow) v(xhigh.saen) v(xlow.saen) v(vdd) v(vddc)
tran 0.1n 22n

* DOUT of every probe once SAEN has fallen
set probes = ( 0 1 2 3 4 5 6 7 )
foreach probe $probes
  let level = -1
  meas tran level find v(doutr$probe) at=21n
  echo "read_dout$probe = $&level"
end

* SAEN to DOUT at half swing, both edges
let halfsupply = v(vdd)[0]/2
let halfcore = v(vddc)[0]/2
let risestart = -1
let riseend = -1
let fallstart = -1
let fallend = -1
meas tran risestart when v(xhigh.saen)=$&halfsupply rise=1
meas tran riseend when v(douthigh)=$&halfcore rise=1
meas tran fallstart when v(xlow.saen)=$&halfsupply rise=1
meas tran fallend when v(doutlow)=$&halfcore fall=1
let rise = 1e9*(riseend - risestart)
let fall = 1e9*(fallend - fallstart)
echo "dout_rise_ns = $&rise"
echo "dout_fall_ns = $&fall"
let core = v(vddc)[0]
echo "vddc_v = $&core"
.endc
.end
