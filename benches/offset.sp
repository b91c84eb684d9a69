* offset: calibrate, then find the trip points of a slow triangle on the VC2 path
.param vddd=1.2 trst=5u ovr=0 tri=1m
.param rovr='ovr > 0.5 ? 10 : 1e12'

vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 10

iref iref 0 100n
rref iref 0 100meg
cref iref 0 1p

* Q1 stands in for the sense block, so VBE1 is real and biased by IB1
xbias vdda 0 iref vbe1 ib2 ib3 vbpc vbn vbnc vbd bias
xq1 vbe1 vbe1 0 0 npn13G2 Nx=1
cvbe1 vbe1 0 6p
rib2 ib2 0 1meg
rib3 ib3 0 1meg

* VC2 input: VBE1 plus a triangle that starts after the done flag, through 10 kohm
evc2 vc2_src 0 vbe1 0 1
vtri vc2_src vc2_off pwl(0 {-tri} 330u {-tri} 430u {tri} 530u {-tri})
rvc2 vc2_off vc2 10k
rvc1 vc1 0 10k

xmux vdda 0 vc1 vc2 vbe1 sel1b sel2b selcb inp inn mux
xamp vdda 0 inp inn fa fb aout prea iref vbpc vbn vbnc amp
xtrimdac vdda 0 t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb fa fb vbd trimdac
xschmitt vdda 0 aout cmp schmitt
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
.include ../top/logic_cosim.spice
xlogic vddd 0 clk rst_n cmp p_logic done pre trim0 trim1 trim2 trim3 trim4 trim5 lortherm_logic_cosim

* clock and reset
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k

* the bench holds the mux on VC2 once calibration is over
vp p_src 0 pwl(0 0 320u 0 320.005u {vddd})
rp p_src p 10
cp_logic p_logic 0 5f

* With ovr=1 these 10 ohm sources override the logic: done, no pre-set, code 32.
vodone odone 0 {vddd}
rodone odone done {rovr}
vopre opre 0 0
ropre opre pre {rovr}
vot0 ot0 0 0
rot0 ot0 trim0 {rovr}
vot1 ot1 0 0
rot1 ot1 trim1 {rovr}
vot2 ot2 0 0
rot2 ot2 trim2 {rovr}
vot3 ot3 0 0
rot3 ot3 trim3 {rovr}
vot4 ot4 0 0
rot4 ot4 trim4 {rovr}
vot5 ot5 0 {vddd}
rot5 ot5 trim5 {rovr}

.save v(cmp) v(vddd) v(done) v(vbe1) v(vc2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.tran 20n 540u

.control
run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tdone when v(done)=$&half rise=1
meas tran tup when v(cmp)=$&half rise=1 from=335u
meas tran tdown when v(cmp)=$&half fall=1 from=430u
meas tran vup find v(vc2) at=$&tup
meas tran vdown find v(vc2) at=$&tdown
meas tran vbe1_up find v(vbe1) at=$&tup
meas tran vbe1_down find v(vbe1) at=$&tdown
meas tran bit0 find v(trim0) at=530u
meas tran bit1 find v(trim1) at=530u
meas tran bit2 find v(trim2) at=530u
meas tran bit3 find v(trim3) at=530u
meas tran bit4 find v(trim4) at=530u
meas tran bit5 find v(trim5) at=530u
let trim_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
let offset_mv = 1000 * ((vup - vbe1_up) + (vdown - vbe1_down)) / 2
let residual_mv = abs(offset_mv)
let hysteresis_mv = 1000 * ((vup - vbe1_up) - (vdown - vbe1_down))
print trim_code offset_mv residual_mv hysteresis_mv

* untrimmed: code 32, done, no half cell
alterparam ovr=1
alterparam tri=8m
reset
run
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran tup2 when v(cmp)=$&half rise=1 from=335u
meas tran tdown2 when v(cmp)=$&half fall=1 from=430u
meas tran vup2 find v(vc2) at=$&tup2
meas tran vdown2 find v(vc2) at=$&tdown2
meas tran vbe1_up2 find v(vbe1) at=$&tup2
meas tran vbe1_down2 find v(vbe1) at=$&tdown2
let untrimmed_mv = 1000 * ((vup2 - vbe1_up2) + (vdown2 - vbe1_down2)) / 2
print untrimmed_mv
.endc
.end
