SQUEF power-on detector during a VDD ramp

* VDD first, ramped over 100 us and over 1 us, with VDDC at 0 V
Vslow vddslow 0 PWL(0 0 100u {vdd})
Xslow 0 okslow okbslow vddslow 0 squef_por
Cslow okslow 0 100f
Vfast vddfast 0 PWL(0 0 1u {vdd})
Xfast 0 okfast okbfast vddfast 0 squef_por
Cfast okfast 0 100f

* VDDC first, VDD ramped over 100 us
Vddc vddc 0 {vddc}
Xcore vddc okcore okbcore vddslow 0 squef_por
Ccore okcore 0 100f

.control
set num_threads=1
option method=gear reltol=1e-4
save vddslow okslow okfast okcore
echo "por_ramp: running 110 us"
tran 10n 110u 0 50n

* PGMOK must stay low while VDD comes up first
meas tran maxslow max v(okslow) from=0 to=110u
meas tran maxfast max v(okfast) from=0 to=110u
let por_ramp_max_v = max(maxslow, maxfast)
echo "por_ramp_max_v = $&por_ramp_max_v"

* PGMOK must follow VDD when VDDC is already up
meas tran por_vddc_first_v find v(okcore) at=109u
.endc
.end
