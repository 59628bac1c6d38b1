* The model bench's calibration-mode run: cal high from the start, rst_n low
* for three clocks, swap raised at clock 69 (after 2 discarded and 64
* counted decisions). Edges come 2 ns after a rising clk edge, as the
* calibration logic drives them.
VRST rst_s 0 PWL(0 0 {3/fclk+2n} 0 {3/fclk+3n} {vdd})
RRST rst_s rst_n 50
VCAL cal_s 0 {vdd}
RCAL cal_s cal 50
VSWP swap_s 0 PWL(0 0 {69/fclk+2n} 0 {69/fclk+3n} {vdd})
RSWP swap_s swap 50
