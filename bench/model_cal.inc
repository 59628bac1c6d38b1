* The model bench's calibration-mode run: cal high from the start, rst_n low
* for three clocks, swap raised at clock swap_up (after 2 discarded and 64
* counted decisions) and lowered at clock swap_down (the middle of the
* settled window); the including deck sets both. Edges come 2 ns after a
* rising clk edge, as the calibration logic drives them.
VRST rst_s 0 PWL(0 0 {3/fclk+2n} 0 {3/fclk+3n} {vdd})
RRST rst_s rst_n 50
VCAL cal_s 0 {vdd}
RCAL cal_s cal 50
VSWP swap_s 0 PWL(0 0 {swap_up/fclk+2n} 0 {swap_up/fclk+3n} {vdd} {swap_down/fclk+2n} {vdd} {swap_down/fclk+3n} 0)
RSWP swap_s swap 50
