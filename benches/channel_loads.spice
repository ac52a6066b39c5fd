* Channel next stages
* Sub-ADC inputs and their clock pins
xadc0 hold0p hold0n 0 adc_load
xadc1 hold1p hold1n 0 adc_load
cclk0 clk0 0 10f
cclk1 clk1 0 10f

