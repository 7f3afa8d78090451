* ---------------------------------------------------------------------------
* yelquant_core.spice  Analog core of the current converter
* ---------------------------------------------------------------------------

.subckt yelquant_core VDD VSS IIN IREF D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0
+ TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0
+ INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 CAL

* ---------------------------------------------------------------------------
* Bias and input
* ---------------------------------------------------------------------------
xbias VDD VSS IREF VCN VCP VCG VBL VBH VBF VCPI bias_gen
* The follower gate (FG) is joined to the input node here, so that the loop
* bench can open the loop at this pin.
xmirror VDD VSS IIN ND ND VG N5 N4 N3 N2 N1 N0 VCP VBF VCG IP CAL VCPI input_mirror

* ---------------------------------------------------------------------------
* Threshold array
* ---------------------------------------------------------------------------
xarray VDD VSS IREF VCN ND IP N5 N4 N3 N2 N1 N0 S5 S4 S3 S2 S1 S0
+ D5 D4 D3 D2 D1 DB5 DB4 DB3 DB2 DB1 INJ5 INJ4 INJ3 INJ2 INJ1 INJ0 threshold_array

* ---------------------------------------------------------------------------
* Comparators and trims
* ---------------------------------------------------------------------------
xcomp5 VDD VSS N5 VBL VBH D5 DB5 comparator
xcomp4 VDD VSS N4 VBL VBH D4 DB4 comparator
xcomp3 VDD VSS N3 VBL VBH D3 DB3 comparator
xcomp2 VDD VSS N2 VBL VBH D2 DB2 comparator
xcomp1 VDD VSS N1 VBL VBH D1 DB1 comparator
xcomp0 VDD VSS N0 VBL VBH D0 DB0 comparator
xtrim5 VSS IREF S5 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 trim_dac
xtrim4 VSS IREF S4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 trim_dac
xtrim3 VSS IREF S3 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 trim_dac
xtrim2 VSS IREF S2 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 trim_dac
xtrim1 VSS IREF S1 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 trim_dac
xtrim0 VSS IREF S0 TRIM0_3 TRIM0_2 TRIM0_1 TRIM0_0 trim_dac

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Routing estimates for the nets outside the drawn array. The array's own
* nets carry its extracted capacitance.
cwire_vg    VG   VSS 2p
cwire_vcp   VCP  VSS 0.3p
cwire_vbl   VBL  VSS 0.1p
cwire_vbh   VBH  VSS 0.1p
cwire_d0    D0   VSS 20f
cwire_db0   DB0  VSS 10f
.ends yelquant_core
