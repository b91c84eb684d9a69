* supply: VDDD current of the synthesised logic alone, standard cells on transistors, calibrating
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/logic/lortherm_logic_gates.spice

.param trst=1u

* supplies through their source resistance; VDDA feeds only the drivers that load the logic
vsupd vddd_src 0 {vddd}
rsupd vddd_src vddd 10
vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10

* 1 MHz clock and reset, 5 ns edges through 1 kohm; CMP held low through 10 kohm
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+5n} {vddd})
rrst rst_src rst_n 1k
vcmp cmp_src 0 0
rcmp cmp_src cmp 10k
ccmp cmp 0 10f

xlogic vddd 0 clk rst_n cmp p done pre trim0 trim1 trim2 trim3 trim4 trim5 lortherm_logic_gates

* next stage: the drivers, and the top-level pins
xdrivers vdda 0 p done pre trim0 trim1 trim2 trim3 trim4 trim5 ph1 ph1b ph2 ph2b rst1
+ sel1b sel2b sel2 selcb prea t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb drivers
cpwm p 0 20f
cdone done 0 20f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f

* The kit's flip-flops stop ngspice with 'timestep too small' at clock edges at reltol 1e-4.
* At 1e-5 they run, at about ten times the CPU time.
.option reltol=1e-5

.save i(vsupd) v(vddd) v(done) v(xlogic.sar_reset_sync_0) v(xlogic.sar_reset_n)
+ v(xlogic.sar_count_0) v(xlogic.sar_count_1) v(xlogic.sar_count_2)
+ v(xlogic.sar_count_3) v(xlogic.sar_count_4) v(xlogic.sar_count_5)
.tran 10n 6.5u

.control
option reltol=1e-5
run
meas tran idd_logic avg i(vsupd) from=2u to=6u
let idd_logic_cal_ua = -idd_logic * 1e6
print idd_logic_cal_ua
wrdata logic.dat v(done) v(xlogic.sar_reset_sync_0) v(xlogic.sar_reset_n) v(xlogic.sar_count_0) v(xlogic.sar_count_1) v(xlogic.sar_count_2) v(xlogic.sar_count_3) v(xlogic.sar_count_4) v(xlogic.sar_count_5)
.endc
.end
