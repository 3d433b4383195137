ldo bias against load, dropout, transfer from vmid and loop gain

.param vmid_low=1.40
.param vmid_high=1.50
.param vmid_ac=1.44
.csparam vmid_low={vmid_low}
.csparam vmid_high={vmid_high}
.csparam vmid_ac={vmid_ac}

* intermediate rail held
vstage stage 0 dc {vmid_ac} ac 1
rstage stage vmid 1

* reference, bias rail and enable
vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
ren vdd18 en 1k

xdut vmid vref vdd18 en vout 0 ldo
iload vout 0 dc 1m

* the loop is broken at the block's sense line for its gain, as in the loop testbench. the
* source shorts that line until then, and it carries only the amplifier's gate current
vinj xdut.fb vout dc 0 ac 0

.control
save vout vmid xdut.fb i(vstage) i(vbias)

* bias currents on vmid and vdd18 against load, at two levels of vmid
foreach level $&vmid_low $&vmid_high
  alter vstage dc = $level
  dc iload 0 3m 10u
  foreach load 0 1e-5 3e-5 1e-4 3e-4 1e-3 2e-3 3e-3
    meas dc i_stage find i(vstage) at=$load
    meas dc i_bias find i(vbias) at=$load
    meas dc v_out find v(vout) at=$load
    let vmid_ua = -1e6 * i_stage - 1e6 * $load
    let vdd18_ua = -1e6 * i_bias
    echo "table ldo_vmid $level $load $&vmid_ua"
    echo "table ldo_vdd18 $level $load $&vdd18_ua"
    echo "table ldo_vout $level $load $&v_out"
  end
end

* dropout, vmid less vout where vout has fallen 1 % from regulation
foreach load 1e-3 3e-3
  alter iload dc = $load
  dc vstage 1.6 1.1 -0.001
  meas dc vout_reg find v(vout) at=1.6
  let vout_drop = 0.99 * vout_reg
  meas dc vmid_drop find v(vmid) when v(vout)=vout_drop
  let dropout_mv = 1000 * (vmid_drop - vout_drop)
  echo "table dropout $load $&dropout_mv"
end

* transfer from vmid to vout at 1 ma, in gain and phase, and the capacitance that vmid sees
alter iload dc = 1m
alter vstage dc = $&vmid_ac
ac dec 20 1k 1G
let transfer = v(vout) / v(vmid)
let gain = db(transfer)
let phase = 180 / pi * cph(transfer)
let input_pf = 1e12 * imag(-i(vstage) / v(vmid)) / (2 * pi * frequency)
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let g = gain[k]
  let p = phase[k]
  let c = real(input_pf[k])
  echo "table ldo_transfer $&f $&g $&p"
  echo "table ldo_input $&f $&c"
  let k = k + 1
end

* loop gain, broken at the sense line as in the loop testbench. the sense resistor stays in
* place, since across the ideal source it draws its current from the source alone
alter @vstage[acmag] = 0
alter @vinj[acmag] = 1
ac dec 10 1 1G
let loop = -v(vout) / v(xdut.fb)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac loop_gain_db find gain at=1
meas ac crossover when gain=0 fall=1
meas ac phase_at_crossover find phase when gain=0 fall=1
let crossover_mhz = crossover / 1e6
let margin_deg = 180 + phase_at_crossover
echo "param ldo_loop_gain_db = $&loop_gain_db"
echo "param ldo_crossover_mhz = $&crossover_mhz"
echo "param ldo_phase_margin_deg = $&margin_deg"
.endc
.end
