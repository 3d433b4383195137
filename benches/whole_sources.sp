* whole-circuit sources and load

* klu reads the same figures as the default solver here, in less time
.option klu

* supplies, the controller's apart so that the analog blocks can be counted alone
vin vin 0 {vdd}
vdd18 vdd18 0 {vdd18}
vddd vddd 0 {vdd18}

* clock, 15 mhz with 1 ns edges through 200 ohm
vclk clk_source 0 pulse(0 {vdd18} 20n 1n 1n 32.33n 66.67n)
rclk clk_source clk 200

* reference through 10 kohm
vref vref_source 0 1.2
rref vref_source vref 10k

* enable through 1 kohm, timed by the deck
ren en_source en 1k

* load sink that falls to zero with the output, set in ma by the deck
vsense vout vout_load 0
bload vout_load 0 i = 1m * v(load_ma) * min(1, max(v(vout_load), 0) / 0.1)
