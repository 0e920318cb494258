SQUEF sequencer co-simulation, one read

.include "$ROOT/benches/include/seq_cosim.inc"
.param vddc=1.2

* Supplies
vvddc vddc 0 {vddc}
vvss vss 0 0

* Clock and commands
* Rising clock edges cross half of VDDC at 10.5 ns plus 20 ns steps. RSTn is released between
* edges and RD rises 5 ns after the edge at 90.5 ns, so the capturing edge is at 110.5 ns.
vclk clk_src 0 pulse(0 {vddc} 10n 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 45n 0 46n {vddc})
rrst rst_src rstn 100
vrd rd_src 0 pwl(0 0 95n 0 96n {vddc} 125n {vddc} 126n 0)
rrd rd_src rd 100
rpgm pgm vss 100
rtm tm_en vss 100
ra0 a0 vss 100
ra1 a1 vss 100
ra2 a2 vss 100
ra3 a3 vss 100
ra4 a4 vss 100
rdin din vss 100
rdq0 dq0 vss 100
rdq1 dq1 vss 100
rdq2 dq2 vss 100
rdq3 dq3 vss 100
rdq4 dq4 vss 100
rdq5 dq5 vss 100
rdq6 dq6 vss 100
rdq7 dq7 vss 100

* Sequencer
xseq clk rstn rd pgm tm_en a0 a1 a2 a3 a4 din dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+ rwlen0 rwlen1 rwlen2 rwlen3 wwlen0 wwlen1 wwlen2 wwlen3
+ slen0 slen1 slen2 slen3 slen4 slen5 slen6 slen7 slrel0 slrel1 slrel2 slrel3 slrel4 slrel5 slrel6 slrel7
+ pgmen bl_pcg bl_loadb saen vsel cmpen pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 busy vddc vss seq_cosim

* Level shifter inputs
* Each control is loaded by 10 fF, about one level shifter input and its wire.
crwlen0 rwlen0 vss 10f
crwlen1 rwlen1 vss 10f
crwlen2 rwlen2 vss 10f
crwlen3 rwlen3 vss 10f
cwwlen0 wwlen0 vss 10f
cwwlen1 wwlen1 vss 10f
cwwlen2 wwlen2 vss 10f
cwwlen3 wwlen3 vss 10f
cslen0 slen0 vss 10f
cslen1 slen1 vss 10f
cslen2 slen2 vss 10f
cslen3 slen3 vss 10f
cslen4 slen4 vss 10f
cslen5 slen5 vss 10f
cslen6 slen6 vss 10f
cslen7 slen7 vss 10f
cslrel0 slrel0 vss 10f
cslrel1 slrel1 vss 10f
cslrel2 slrel2 vss 10f
cslrel3 slrel3 vss 10f
cslrel4 slrel4 vss 10f
cslrel5 slrel5 vss 10f
cslrel6 slrel6 vss 10f
cslrel7 slrel7 vss 10f
cpgmen pgmen vss 10f
cbl_pcg bl_pcg vss 10f
cbl_loadb bl_loadb vss 10f
csaen saen vss 10f
cvsel vsel vss 10f
ccmpen cmpen vss 10f
cpd0 pd0 vss 10f
cpd1 pd1 vss 10f
cpd2 pd2 vss 10f
cpd3 pd3 vss 10f
cpd4 pd4 vss 10f
cpd5 pd5 vss 10f
cpd6 pd6 vss 10f
cpd7 pd7 vss 10f
cbusy busy vss 10f

.control
set num_threads=1
option reltol=1e-4 method=gear
save vddc clk rd bl_pcg bl_loadb saen rwlen0 rwlen1 busy vsel cmpen wwlen0 slen0 pgmen
tran 50p 240n

* Find each edge
meas tran vddc_level find v(vddc) at=1n
let half = vddc_level / 2
meas tran t_clk when v(clk)=$&half rise=1 td=100n
meas tran t_rd when v(rd)=$&half rise=1 td=60n
meas tran t_pcg_on when v(bl_pcg)=$&half rise=1 td=60n
meas tran t_pcg_off when v(bl_pcg)=$&half fall=1 td=60n
meas tran t_load_on when v(bl_loadb)=$&half fall=1 td=60n
meas tran t_load_off when v(bl_loadb)=$&half rise=1 td=60n
meas tran t_saen_on when v(saen)=$&half rise=1 td=60n
meas tran t_saen_off when v(saen)=$&half fall=1 td=60n
meas tran t_rwl_on when v(rwlen0)=$&half rise=1 td=60n
meas tran t_rwl_off when v(rwlen0)=$&half fall=1 td=60n
meas tran t_busy_off when v(busy)=$&half fall=1 td=60n
meas tran other_high max v(rwlen1) from=60n to=240n

* Check each edge against its clock
* Every edge must come within 1 ns of its own clock edge plus the delay of the first one, and
* that delay must lie between 0.1 ns and 2 ns.
let delay = t_pcg_on - t_clk
let errors = (delay lt 0.1n) + (delay gt 2n)
let errors = errors + (abs(t_pcg_off - t_clk - 10n - delay) gt 1n)
let errors = errors + (abs(t_load_on - t_clk - 10n - delay) gt 1n)
let errors = errors + (abs(t_saen_on - t_clk - 20n - delay) gt 1n)
let errors = errors + (abs(t_load_off - t_clk - 30n - delay) gt 1n)
let errors = errors + (abs(t_saen_off - t_clk - 40n - delay) gt 1n)
let errors = errors + (abs(t_rwl_on - t_clk - delay) gt 1n)
let errors = errors + (abs(t_rwl_off - t_clk - 40n - delay) gt 1n)
let errors = errors + (abs(t_busy_off - t_clk - 60n - delay) gt 1n)
let errors = errors + (other_high gt half)

* Report
let clk_to_out_ns = delay * 1e9
let pcg_ns = (t_pcg_on - t_rd) * 1e9
let loadb_ns = (t_load_on - t_rd) * 1e9
let saen_ns = (t_saen_on - t_rd) * 1e9
let release_ns = (t_rwl_off - t_load_off) * 1e9
echo cosim_clk_to_out_ns = $&clk_to_out_ns
echo cosim_pcg_ns = $&pcg_ns
echo cosim_loadb_ns = $&loadb_ns
echo cosim_saen_ns = $&saen_ns
echo cosim_release_ns = $&release_ns
echo cosim_errors = $&errors
.endc

.end
