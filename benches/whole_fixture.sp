* whole-circuit fixture
.include whole_sources.sp

xdut vin vdd18 0 clk en vref vout ready vddd kolra
