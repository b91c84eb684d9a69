* lortherm_pwm with its logic as standard cells on transistors

.subckt lortherm_pwm_gates VDDA VSSA VDDD VSSD IREF CLK RST_N PWM DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xcore VDDA VSSA IREF PWM DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP lortherm_pwm_core
xlogic VDDD VSSD CLK RST_N CMP PWM DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 lortherm_logic_gates
.ends lortherm_pwm_gates

.include lortherm_pwm_core.spice
.include ../build/logic/lortherm_logic_gates.spice
