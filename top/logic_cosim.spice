* lortherm_logic in d_cosim (Verilator library built by make -f mk/logic.mk cosim)

* Input bridges. Between in_low and in_high the bridge reports an unknown level, which the
* two-state Verilator model ignores. The 0.5 to 0.7 V band therefore works as 0.2 V of
* hysteresis around half of VDDD, so ringing of less than that on a slow CMP edge cannot
* clock p twice. The fixed values stay inside the swing at every VDDD corner (1.14 to 1.26 V).
.model logic_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=100p fall_delay=100p

* The logic with its clock as a digital node: lortherm_pwm bridges its analog CLK pin to it,
* and the benches clock it from a digital source (top/bench_clock.spice). On an analog clock
* the transient takes time points at each edge to find where the bridge's thresholds are
* crossed: the offset bench took a quarter less CPU time on the digital clock, with the same
* codes and trips.
.subckt lortherm_logic_dclk VDDD VSSD CLK_D RST_N CMP P DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* VDDD draws no current here. The outputs swing from VSSD to VSSD + {vddd}.
ain [%vd(CMP VSSD) %vd(RST_N VSSD)] [cmp_d rst_n_d] logic_in

* logic
* vlnggen orders the vectors as Verilator declares the ports (inputs clk rst_n cmp,
* outputs done p pre trim[5:0] from bit 5 down). mk/logic.mk stops if that order changes.
alogic [CLK_D rst_n_d cmp_d] [done_d p_d pre_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_sim
.model logic_sim d_cosim simulation="$ROOT/build/logic/lortherm_logic.so" delay=500p

* outputs
aout [p_d done_d pre_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d]
+ [%vd(p_drive VSSD) %vd(done_drive VSSD) %vd(pre_drive VSSD) %vd(trim0_drive VSSD)
+ %vd(trim1_drive VSSD) %vd(trim2_drive VSSD) %vd(trim3_drive VSSD) %vd(trim4_drive VSSD)
+ %vd(trim5_drive VSSD)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=1n t_fall=1n

* output drive of a small standard cell
rp p_drive P 2k
rdone done_drive DONE 2k
rpre pre_drive PRE 2k
rtrim0 trim0_drive TRIM0 2k
rtrim1 trim1_drive TRIM1 2k
rtrim2 trim2_drive TRIM2 2k
rtrim3 trim3_drive TRIM3 2k
rtrim4 trim4_drive TRIM4 2k
rtrim5 trim5_drive TRIM5 2k

* input pins of the logic and their wire
ccmp CMP VSSD 10f

.ends lortherm_logic_dclk
