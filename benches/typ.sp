* typ: reset, start-up calibration and at least ten PWM periods of the whole front end
.include ../top/lortherm_pwm.spice

* vddd comes with the corner, like vdd
.param trst=5u iref=100n

* supplies through their source resistance
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 10

* bench reference, 100 nA sunk from the mirror diode
iref iref 0 {iref}
rref iref 0 100meg
cref iref 0 1p

* 1 MHz clock and reset, through 1 kohm
* The bench clock is a smooth square wave (edges of about 9 ns) rather than a pulse source,
* whose four breakpoints a cycle each restart the time step: a whole run takes a fifth less
* CPU time. The clock stops low once done is up, since the logic gates its own from then on.
bclk clk_src 0 v = {vddd} * 0.5 * (1 + tanh(40 * sin(6.283185307e6 * (time - 0.5u)))) * (v(done) < {vddd / 2} ? 1 : 0)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

xdut vdda 0 vddd 0 iref clk rst_n pwm done trim0 trim1 trim2 trim3 trim4 trim5 lortherm_pwm

* next-stage loads
cpwm pwm 0 20f
cdone done 0 20f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f

.save v(rst_n) v(vddd) v(pwm) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vsupa) v(xdut.xcore.vbe1)
* 720 us holds the eight periods that the function rows ask for after done at 326 us, with
* room for a period 15 % longer than the longest (41.9 us, slow and 125 C). Steps of at most
* 200 ns moved D by at most 0.002 pp against 100 ns at tt, slow and fast, for a sixth less
* CPU time; 100 ns had moved it by at most 0.0011 pp against 20 ns.
.tran 20n 720u 0 200n

.control
run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran trel when v(rst_n)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran bit0 find v(trim0) at=719u
meas tran bit1 find v(trim1) at=719u
meas tran bit2 find v(trim2) at=719u
meas tran bit3 find v(trim3) at=719u
meas tran bit4 find v(trim4) at=719u
meas tran bit5 find v(trim5) at=719u
meas tran idda_cal avg i(vsupa) from=15u to=300u
meas tran idda_pwm avg i(vsupa) from=400u to=720u
meas tran vbe1_v find v(xdut.xcore.vbe1) at=719u

* clock edges fall 0.5 us after each whole microsecond, so this rounds to the edge count
let cal_cycles = floor((tdone - trel) / 1u + 0.5)
let trim_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
let idda_cal_ua = -idda_cal * 1e6
let idda_pwm_ua = -idda_pwm * 1e6
print cal_cycles trim_code idda_cal_ua idda_pwm_ua
wrdata pwm.dat v(pwm) v(done) v(vddd)
.endc
.end
