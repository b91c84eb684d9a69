* lortherm_pwm analog core: every block on VDDA

.subckt lortherm_pwm_core VDDA VSSA IREF P DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP
* IB1 feeds Q1 at VBE1. The drawn core holds the mux, the amplifier and the trim DAC.
xbias VDDA VSSA IREF VBE1 IB2 IB3 VBP VBPC VBN VBD bias
xsense VDDA VSSA IB2 IB3 VBE1 VC1 VC2 PH1 PH1B PH2 PH2B RST1 sense
xcomp VDDA VSSA VC1 VC2 VBE1 SEL1B SEL2B SEL2 SELCB HALF HALFB T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B
+ PREA VBP VBPC VBN VBD AOUT core
xschmitt VDDA VSSA AOUT CMP PREA schmitt
xdrivers VDDA VSSA P DONE PRE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PH1 PH1B PH2 PH2B RST1
+ SEL1B SEL2B SEL2 SELCB PREA T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B HALF HALFB drivers
.ends lortherm_pwm_core
