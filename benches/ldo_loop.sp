ldo loop gain
.param iload=1m
.param vmid_dc={vdd < 3.15 ? 1.40 : 1.42}

vstage stage 0 {vmid_dc}
rstage stage vmid 50
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=707 l=707

vref refsrc 0 1.2
rref refsrc vref 10k
vbias vdd18 0 {vdd18}
ren vdd18 en 1k

xdut vmid vref vdd18 en vout 0 ldo
bload vout 0 i={iload}*min(1,max(v(vout),0)/0.1)

* the loop is broken at the block's sense line by a source from vout to the amplifier's gate,
* whose impedance is far above that of vout. the sense resistors stay in place, since a resistor
* across an ideal source draws its current from the source alone
vinj xdut.fb vout dc 0 ac 1

.control
save vout xdut.fb
ac dec 40 1 1G
let loop = -v(vout)/v(xdut.fb)
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac dc_loop_gain_db find mag at=1
meas ac ugf when mag=0 fall=1
meas ac ph_at_ugf find ph when mag=0 fall=1
let unity_gain_mhz = ugf/1e6
let phase_margin_deg = 180+ph_at_ugf
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* gain and phase for the datasheet
wrdata loop.txt mag ph
.endc
.end
