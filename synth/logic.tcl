# Synthesis of lortherm_logic to sg13g2 standard cells (yosys -c, run by mk/logic.mk)

set liberty $::env(LOGIC_LIBERTY)
set rtl $::env(LOGIC_RTL)
set top $::env(LOGIC_TOP)
set out $::env(LOGIC_GATES)

yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top $top {*}$rtl
yosys hierarchy -check -top $top

yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# constants through tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys check -assert
yosys tee -o $out.stat stat -liberty $liberty
yosys write_verilog -noattr $out.v
yosys write_json $out.json
