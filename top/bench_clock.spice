* Bench clock as a digital node for lortherm_logic_dclk: a square wave of freq with rising
* edges half a period after each whole period (0.5 us, 1.5 us, ... at 1 MHz), as the analog
* bench clocks have, stopped low once DONE is up, since the logic gates its own clock from
* then on. Its edges are events, so the transient need not find them.

.subckt bench_clock DONE VSSD CLK_D freq=1e6
vctl ctl VSSD 1
aosc ctl clk_free clock_osc
.model clock_osc d_osc cntl_array=[0 2] freq_array=[{freq} {freq}] duty_cycle=0.5 init_phase=0
adone [%vd(DONE VSSD)] [done_d] clock_done_in
.model clock_done_in adc_bridge in_low=0.5 in_high=0.7
ainv done_d done_n clock_inv
.model clock_inv d_inverter
aand [clk_free done_n] CLK_D clock_and
.model clock_and d_and
.ends bench_clock
