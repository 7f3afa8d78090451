* ---------------------------------------------------------------------------
* yelquant_register_cosim.spice  Output register co-simulated in Icarus
* ---------------------------------------------------------------------------
* Same ports as the Yosys SPICE netlist of the register. The gate netlist
* runs in Icarus (build/logic/yelquant_register.vvp), while its pin loads stay
* analog, so the decisions and the clock see the cells' input capacitance.

.subckt yelquant_register CLK RST_N D5 D4 D3 D2 D1 D0 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ VDD VSS

* pin loads, from the kit's typical Liberty
cclock   CLK   VSS 14.3f    $ eight dfrtp_1 CLK pins of 1.79 fF
creset   RST_N VSS 7.19f    $ two dfrtp_1 RESET_B pins of 3.60 fF
cd5      D5    VSS 1.98f    $ one dfrtp_1 D pin each
cd4      D4    VSS 1.98f
cd3      D3    VSS 1.98f
cd2      D2    VSS 1.98f
cd1      D1    VSS 1.98f
cd0      D0    VSS 1.98f

* Digital nodes need names of their own: ngspice folds case, so a digital
* d5 would be the same node as the analog D5.

* inputs read at half the supply
ainput   [CLK RST_N D5 D4 D3 D2 D1 D0] [clock reset bit5 bit4 bit3 bit2 bit1 bit0] register_input
.model register_input adc_bridge in_low={vdd/2} in_high={vdd/2}

aregister [clock reset bit5 bit4 bit3 bit2 bit1 bit0] [word5 word4 word3 word2 word1 word0] register_gates
.model register_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/yelquant_register.vvp"]

* outputs with the flop's edge into its 2 fF load
aoutput  [word5 word4 word3 word2 word1 word0] [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] register_output
.model register_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
.ends yelquant_register
