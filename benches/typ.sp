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
cref iref 0 1p

* 1 MHz clock, and reset through 1 kohm
* The bench clock is a digital source into the front end's digital clock pin, which saves the
* transient the time points at each analog clock edge, and stops low once done is up.
.include ../top/bench_clock.spice
xclk done 0 clk_d bench_clock freq=1e6
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

xdut vdda 0 vddd 0 iref clk_d rst_n pwm done trim0 trim1 trim2 trim3 trim4 trim5 lortherm_pwm_dclk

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
* 800 us leaves nine or more periods after done at 326 us at the slowest crossing (41.9 us a
* period at ss, 1.14 V and 125 C), against the eight that the function rows ask for. Steps
* of at most 200 ns moved D by at most 0.002 pp against 100 ns at tt, slow and fast, for a
* sixth less CPU time; 100 ns had moved it by at most 0.0011 pp against 20 ns.
.tran 20n 800u 0 200n

.control
run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran trel when v(rst_n)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran bit0 find v(trim0) at=799u
meas tran bit1 find v(trim1) at=799u
meas tran bit2 find v(trim2) at=799u
meas tran bit3 find v(trim3) at=799u
meas tran bit4 find v(trim4) at=799u
meas tran bit5 find v(trim5) at=799u
meas tran idda_cal avg i(vsupa) from=15u to=300u
meas tran idda_pwm avg i(vsupa) from=400u to=800u
meas tran vbe1_v find v(xdut.xcore.vbe1) at=799u

* Rising clock edges come 0.5 us after each whole microsecond and done rises just after one
* of them, so this counts the edges from the reset release (just after 5 us) to done.
let cal_cycles = floor((tdone - trel) / 1u) + 1
let trim_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
let idda_cal_ua = -idda_cal * 1e6
let idda_pwm_ua = -idda_pwm * 1e6
print cal_cycles trim_code idda_cal_ua idda_pwm_ua
wrdata pwm.dat v(pwm) v(done) v(vddd)
.endc
.end
