* model bench: the steady window of the whole circuit, split by rail and counted in grants
.control
let period = 66.667e-9
let pvin = -v(vin) * i(vin)
let pvdd18 = -v(vdd18) * i(vdd18)
meas tran e_vin integ pvin from=$&start to=$&stop
meas tran e_vdd18 integ pvdd18 from=$&start to=$&stop
meas tran gate_high integ v(xdut.gclk) from=$&start to=$&stop
meas tran vmid_mean avg v(xdut.vmid) from=$&start to=$&stop
let before = start - 1e-9
meas tran vmid_grant find v(xdut.vmid) at=$&before
let grants = gate_high / (v(vdd18)[0] * period / 2)
let rate_mhz = 1e-6 * grants / span
let vin_uw = 1e6 * e_vin / span
let vdd18_uw = 1e6 * e_vdd18 / span
echo "param transistor_efficiency_pct = $&efficiency"
echo "param transistor_grant_rate_mhz = $&rate_mhz"
echo "param transistor_grants = $&grants"
echo "param transistor_vin_uw = $&vin_uw"
echo "param transistor_vdd18_uw = $&vdd18_uw"
echo "param transistor_vmid_mean_v = $&vmid_mean"
echo "param transistor_vmid_grant_v = $&vmid_grant"
echo "param transistor_vmid_trough_v = $&vmid_trough"
echo "param transistor_ripple_mv = $&ripple"
echo "param transistor_load_ma = $&load"
.endc
