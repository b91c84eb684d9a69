* startup: the whole front end powered up from 0 V up to the first trim trial's pre-set
.include ../top/lortherm_pwm.spice

* vddd comes with the corner, like vdd
.param tramp=10u iref=100n tstop=106u

* supplies ramped from 0 V through their source resistance
vsupa vdda_src 0 pwl(0 0 {tramp} {vdd})
rsupa vdda_src vdda 10
vsupd vddd_src 0 pwl(0 0 {tramp} {vddd})
rsupd vddd_src vddd 10

* The reference sink runs from VDDA too, so it comes up with the ramp. A full 100 nA from
* t = 0 would drive IREF far below ground, which no real sink can do.
iref iref 0 pwl(0 0 {tramp} {iref})
cref iref 0 1p

* 1 MHz clock, and reset released as the ramps end
* The bench clock is a digital source into the front end's digital clock pin, which saves the
* transient the time points at each analog clock edge, and stops low once done is up.
.include ../top/bench_clock.spice
xclk done 0 clk_d bench_clock freq=1e6
vrst rst_src 0 pwl(0 0 {tramp} 0 {tramp+5n} {vddd})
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

.save v(vdda) v(vddd) v(rst_n) v(xdut.pre) v(xdut.xcore.vbp) v(xdut.xcore.vbpc) v(xdut.xcore.vbn)
+ v(xdut.xcore.vbd) v(xdut.xcore.vbe1) i(vsupa)
* 106 us runs about 16 us past the first pre-set at 90 us
.tran 20n {tstop} uic

.control
run
let vddd_end = v(vddd)[length(v(vddd)) - 1]
let half = vddd_end / 2
meas tran trel when v(rst_n)=$&half rise=1
meas tran tpre when v(xdut.pre)=$&half rise=1
let trel_us = trel * 1e6
let tpre_us = tpre * 1e6
print vddd_end trel_us tpre_us
wrdata startup.dat v(xdut.pre) v(xdut.xcore.vbp) v(xdut.xcore.vbpc) v(xdut.xcore.vbn) v(xdut.xcore.vbd) v(xdut.xcore.vbe1)
.endc
.end
