* CTLE stand-in with set node voltages

* The levels come from global parameters that the testbench sets (s1_cm, s1_gain,
* s1_source, s1_follow, s1_gate and the same for s2). This is a test fixture, so
* its sources are ideal.
.subckt ctle inp inn outp outn long cal rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ibias1 ibias2 vdd vss

* load the bias mirrors
Rbias1 ibias1 vss 10k
Rbias2 ibias2 vss 10k

* chain the stages as in the CTLE
XS1 inp inn mid_p mid_n vss standin_stage cm={s1_cm} gain={s1_gain} source={s1_source} follow={s1_follow} gate={s1_gate}
XS2 mid_p mid_n outp outn vss standin_stage cm={s2_cm} gain={s2_gain} source={s2_source} follow={s2_follow} gate={s2_gate}

.ends ctle

.subckt standin_stage inp inn outp outn vss cm=1.3 gain=0.5 source=0.3 follow=0.1 gate=0.7

* set the outputs about their common mode
Vcm common vss dc {cm}
Eoutp outp common inp inn {gain / 2}
Eoutn outn common inp inn {-gain / 2}

* move the P-side source with the input
Vsource sourcebase vss dc {source}
Esrcp srcp sourcebase inp inn {follow}

* hold the tail gate
Vtgate tgate vss dc {gate}

.ends standin_stage
