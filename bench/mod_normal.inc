* Normal mode: rst_n low for three clocks, released 2 ns after a rising clk
* edge as the calibration logic drives it; cal and swap low
VRST rst_s 0 PWL(0 0 {3/fclk+2n} 0 {3/fclk+3n} {vdd})
RRST rst_s rst_n 50
RCAL lo_s cal 50
RSWP lo_s swap 50
