* supply: VDDA plus VDDD current with the logic as standard cells on transistors
.include ../top/lortherm_pwm_gates.spice

.param vddd=1.2 trst=5u

vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 10

iref iref 0 100n
rref iref 0 100meg
cref iref 0 1p

vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

xdut vdda 0 vddd 0 iref clk rst_n pwm done trim0 trim1 trim2 trim3 trim4 trim5 lortherm_pwm_gates

cpwm pwm 0 20f
cdone done 0 20f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f

.save v(pwm) v(done) v(vddd) i(vsupa) i(vsupd)
.tran 20n 560u

.control
run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tdone when v(done)=$&half rise=1
meas tran tfirst when v(pwm)=$&half rise=2
meas tran tlast when v(pwm)=$&half rise=5
meas tran ia_cal avg i(vsupa) from=15u to=300u
meas tran id_cal avg i(vsupd) from=15u to=300u
meas tran ia_pwm avg i(vsupa) from=$&tfirst to=$&tlast
meas tran id_pwm avg i(vsupd) from=$&tfirst to=$&tlast
let idd_cal_ua = -(ia_cal + id_cal) * 1e6
let idd_pwm_ua = -(ia_pwm + id_pwm) * 1e6
let idd_logic_cal_ua = -id_cal * 1e6
let idd_logic_pwm_ua = -id_pwm * 1e6
let idd_ua = idd_cal_ua
if idd_pwm_ua gt idd_cal_ua
  let idd_ua = idd_pwm_ua
end
print idd_ua idd_cal_ua idd_pwm_ua idd_logic_cal_ua idd_logic_pwm_ua
.endc
.end
