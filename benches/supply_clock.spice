* supply and 800 MHz clock, 50 ps edges through 50 ohm
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.1n 50p 50p 575p 1.25n)
rclock clock_source clk 50
