* lortherm_pwm top level

.subckt lortherm_pwm VDDA VSSA VDDD VSSD IREF CLK RST_N PWM DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
aclk [%vd(CLK VSSD)] [clk_d] logic_in
xtop VDDA VSSA VDDD VSSD IREF clk_d RST_N PWM DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 lortherm_pwm_dclk
.ends lortherm_pwm

* The same front end with its clock as a digital node, for the benches, which clock it from
* a digital source (top/bench_clock.spice): an analog clock costs the transient time points
* at each edge, where the clock bridge's thresholds are crossed.
.subckt lortherm_pwm_dclk VDDA VSSA VDDD VSSD IREF CLK_D RST_N PWM DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore VDDA VSSA IREF PWM DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP lortherm_pwm_core
xlogic VDDD VSSD CLK_D RST_N CMP PWM DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 lortherm_logic_dclk
.ends lortherm_pwm_dclk

.include lortherm_pwm_core.spice
.include logic_cosim.spice
