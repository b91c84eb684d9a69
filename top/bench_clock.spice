* Bench clock as a digital node for lortherm_pwm_dclk and lortherm_logic_dclk: a square wave
* of freq with rising edges half a period after each whole period (0.5 us, 1.5 us, ... at
* 1 MHz), as the analog bench clocks have. Its edges are events, so the transient need not
* find them. Once DONE is up the logic gates its own clock, so the clock stops low: DONE
* drops the oscillator to 1 Hz, whose next edge lies beyond any run, so that it sets no
* more time points, and gates its output off.

.subckt bench_clock DONE VSSD CLK_D freq=1e6
aosc %vd(DONE VSSD) clk_free clock_osc
.model clock_osc d_osc cntl_array=[-1 0.5 0.7 2] freq_array=[{freq} {freq} 1 1] duty_cycle=0.5
+ init_phase=0
adone [%vd(DONE VSSD)] [done_d] clock_done_in
.model clock_done_in adc_bridge in_low=0.5 in_high=0.7
ainv done_d done_n clock_inv
.model clock_inv d_inverter
aand [clk_free done_n] CLK_D clock_and
.model clock_and d_and
.ends bench_clock
