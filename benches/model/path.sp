SQUEF model bench, read path at its operating point

* Both taps are taken through their own gates, from two copies of the reference, and one column
* reads a state at the nominal read threshold with its load on.
.option noopiter

* supplies
vvdd vdd 0 {vdd}
vvddc vddc 0 {vddc}

* Driver inputs, inverted: loads on, PCG and SAEN off, RWL0 on
vpcg pcg_in 0 {vdd}
vloadb loadb_in 0 {vdd}
vsaen saen_in 0 {vdd}
vreadsel readsel_in 0 {vdd}
vverifysel verifysel_in 0 0
vrwl0 rwl0_in 0 0
vrwl1 rwl1_in 0 {vdd}

* drivers as in the macro
xpcg pcg_in pcg vdd 0 shifter_out
xloadb loadb_in loadb vdd 0 shifter_out
xsaen saen_in saen vdd 0 shifter_out
xreadsel readsel_in readsel vdd 0 shifter_out
xreadselb readsel readselb vdd 0 shifter_out
xverifysel verifysel_in verifysel vdd 0 shifter_out
xverifyselb verifysel verifyselb vdd 0 shifter_out
xrwl0 rwl0_in rwl0 vdd 0 row_out
xrwl1 rwl1_in rwl1 vdd 0 row_out

* references at the read and the verify tap
xvrefread loadb pcg readsel readselb vrefread vdd 0 squef_vref
xvrefverify loadb pcg verifysel verifyselb vrefverify vdd 0 squef_vref

* column at the nominal read threshold
xcol bl vrefread rwl0 rwl1 pcg loadb saen q dout vdd vddc 0 model_column rread={rnominal}

.control
set num_threads=1
op
let supply = v(vdd)
let readtap = v(vrefread)
let verifytap = v(vrefverify)
let bitline = v(bl)
let cell = -v(xcol.xfuse0.imon)
echo "vdd_v = $&supply"
echo "vref_read_v = $&readtap"
echo "vref_verify_v = $&verifytap"
echo "vbl_v = $&bitline"
echo "icell_ma = $&cell"
.endc
.end
