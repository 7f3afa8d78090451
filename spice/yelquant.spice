* ---------------------------------------------------------------------------
* yelquant.spice  Analog core with its output register
* ---------------------------------------------------------------------------

.subckt yelquant VDD VSS IIN IREF CLK RST_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 CAL
xcore VDD VSS IIN IREF D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0
+ TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 CAL yelquant_core
xregister CLK RST_N D5 D4 D3 D2 D1 D0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS yelquant_register
.ends yelquant
