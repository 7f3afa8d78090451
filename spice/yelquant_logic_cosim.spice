* ---------------------------------------------------------------------------
* yelquant_logic_cosim.spice  Whole logic co-simulated in Icarus
* ---------------------------------------------------------------------------

.subckt yelquant_logic CLK RST_N CAL_EN D5 D4 D3 D2 D1 D0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 CAL CAL_DONE VDD VSS

* pin loads, from the kit's typical Liberty
cclock   CLK    VSS 104f     $ 49 dfrtp_1 and 9 dfstp_1 CLK pins
creset   RST_N  VSS 7.19f    $ two dfrtp_1 RESET_B pins of 3.60 fF
cenable  CAL_EN VSS 6.04f    $ nand2_1 B, a31oi_1 A3 and nand2b_1 A_N
cd5      D5     VSS 1.98f    $ one dfrtp_1 D pin each
cd4      D4     VSS 1.98f
cd3      D3     VSS 1.98f
cd2      D2     VSS 1.98f
cd1      D1     VSS 1.98f
cd0      D0     VSS 1.98f

* inputs read at half the supply
* Digital nets carry names of their own, since the simulator folds case and a
* digital net named like a port joins the analog node and reads unknown.
ainput   [CLK RST_N CAL_EN D5 D4 D3 D2 D1 D0]
+ [clock reset enable decision5 decision4 decision3 decision2 decision1 decision0] logic_input
.model logic_input adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* gate netlist in Icarus
alogic   [clock reset enable decision5 decision4 decision3 decision2 decision1 decision0]
+ [code5_state code4_state code3_state code2_state code1_state code0_state
+ trim5_3_state trim5_2_state trim5_1_state trim5_0_state trim4_3_state trim4_2_state trim4_1_state trim4_0_state trim3_3_state trim3_2_state trim3_1_state trim3_0_state trim2_3_state trim2_2_state trim2_1_state trim2_0_state trim1_3_state trim1_2_state trim1_1_state trim1_0_state trim0_3_state trim0_2_state trim0_1_state trim0_0_state
+ inj5_state inj4_state inj3_state inj2_state inj1_state inj0_state cal_state done_state]
+ logic_gates
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/yelquant_logic.vvp"]

* register outputs and CAL_DONE into their digital loads
acode    [code5_state code4_state code3_state code2_state code1_state code0_state done_state]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_DONE] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=50p t_fall=50p

* trim, injection and isolation lines through the flop's drive
* The dfrtp_1 Q delay rises 5.9 ns/pF and falls 3.5 ns/pF in the typical
* Liberty, which is 0.69 RC with 8.6 k and 5.1 k. Their mean of 6.8 k sets
* the edge that the switch gates couple into VBN and the array nodes.
adrive   [trim5_3_state trim5_2_state trim5_1_state trim5_0_state trim4_3_state trim4_2_state trim4_1_state trim4_0_state trim3_3_state trim3_2_state trim3_1_state trim3_0_state trim2_3_state trim2_2_state trim2_1_state trim2_0_state trim1_3_state trim1_2_state trim1_1_state trim1_0_state trim0_3_state trim0_2_state trim0_1_state trim0_0_state
+ inj5_state inj4_state inj3_state inj2_state inj1_state inj0_state cal_state]
+ [trim5_3_drive trim5_2_drive trim5_1_drive trim5_0_drive trim4_3_drive trim4_2_drive trim4_1_drive trim4_0_drive trim3_3_drive trim3_2_drive trim3_1_drive trim3_0_drive trim2_3_drive trim2_2_drive trim2_1_drive trim2_0_drive trim1_3_drive trim1_2_drive trim1_1_drive trim1_0_drive trim0_3_drive trim0_2_drive trim0_1_drive trim0_0_drive
+ inj5_drive inj4_drive inj3_drive inj2_drive inj1_drive inj0_drive cal_drive] logic_output

rtrim5_3  trim5_3_drive  TRIM5_3  6.8k
rtrim5_2  trim5_2_drive  TRIM5_2  6.8k
rtrim5_1  trim5_1_drive  TRIM5_1  6.8k
rtrim5_0  trim5_0_drive  TRIM5_0  6.8k
rtrim4_3  trim4_3_drive  TRIM4_3  6.8k
rtrim4_2  trim4_2_drive  TRIM4_2  6.8k
rtrim4_1  trim4_1_drive  TRIM4_1  6.8k
rtrim4_0  trim4_0_drive  TRIM4_0  6.8k
rtrim3_3  trim3_3_drive  TRIM3_3  6.8k
rtrim3_2  trim3_2_drive  TRIM3_2  6.8k
rtrim3_1  trim3_1_drive  TRIM3_1  6.8k
rtrim3_0  trim3_0_drive  TRIM3_0  6.8k
rtrim2_3  trim2_3_drive  TRIM2_3  6.8k
rtrim2_2  trim2_2_drive  TRIM2_2  6.8k
rtrim2_1  trim2_1_drive  TRIM2_1  6.8k
rtrim2_0  trim2_0_drive  TRIM2_0  6.8k
rtrim1_3  trim1_3_drive  TRIM1_3  6.8k
rtrim1_2  trim1_2_drive  TRIM1_2  6.8k
rtrim1_1  trim1_1_drive  TRIM1_1  6.8k
rtrim1_0  trim1_0_drive  TRIM1_0  6.8k
rtrim0_3  trim0_3_drive  TRIM0_3  6.8k
rtrim0_2  trim0_2_drive  TRIM0_2  6.8k
rtrim0_1  trim0_1_drive  TRIM0_1  6.8k
rtrim0_0  trim0_0_drive  TRIM0_0  6.8k
rinj5     inj5_drive     INJ5     6.8k
rinj4     inj4_drive     INJ4     6.8k
rinj3     inj3_drive     INJ3     6.8k
rinj2     inj2_drive     INJ2     6.8k
rinj1     inj1_drive     INJ1     6.8k
rinj0     inj0_drive     INJ0     6.8k
rcal      cal_drive      CAL      6.8k
.ends yelquant_logic
