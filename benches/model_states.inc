* ---------------------------------------------------------------------------
* model_states.inc  State sequence of the model parameter bench
* ---------------------------------------------------------------------------
* Written by benches/model_states.py, kept in the project beside it.
* States from 0 to 173 us, in order:
* base input bit1 bit2 bit3 bit4 bit5 cal inject0 inject1 inject2 inject3
* inject4 inject5 trim0 trim1 trim3 trim7
* Nodes released at 173 us, stepped up at 173.4 us and down at 174 us, end at 174.4 us.
.csparam release=0.000173
.csparam step_up=0.0001734
.csparam step_down=0.000174
.csparam quiet=0.0001733
.csparam stop=0.0001744

iin_state INPUT VSS pwl(0 0.0 5e-06 0.0 5.02e-06 3.2e-05 1.5e-05 3.2e-05 1.502e-05 0.0)
vtrim3    TS3 0 pwl(0 {vdd} 0.000111 {vdd} 0.00011102 0)
vtrim2    TS2 0 pwl(0 0 0.000159 0 0.00015902 {vdd})
vtrim1    TS1 0 pwl(0 0 0.000143 0 0.00014302 {vdd})
vtrim0    TS0 0 pwl(0 0 0.000125 0 0.00012502 {vdd})
vd5       D5 0 pwl(0 0 4.8e-05 0 4.802e-05 {vdd} 5.5e-05 {vdd} 5.502e-05 0)
vdb5      DB5 0 pwl(0 {vdd} 4.8e-05 {vdd} 4.802e-05 0 5.5e-05 0 5.502e-05 {vdd})
vd4       D4 0 pwl(0 0 4.1e-05 0 4.102e-05 {vdd} 4.8e-05 {vdd} 4.802e-05 0)
vdb4      DB4 0 pwl(0 {vdd} 4.1e-05 {vdd} 4.102e-05 0 4.8e-05 0 4.802e-05 {vdd})
vd3       D3 0 pwl(0 0 3.4e-05 0 3.402e-05 {vdd} 4.1e-05 {vdd} 4.102e-05 0)
vdb3      DB3 0 pwl(0 {vdd} 3.4e-05 {vdd} 3.402e-05 0 4.1e-05 0 4.102e-05 {vdd})
vd2       D2 0 pwl(0 0 2.7e-05 0 2.702e-05 {vdd} 3.4e-05 {vdd} 3.402e-05 0)
vdb2      DB2 0 pwl(0 {vdd} 2.7e-05 {vdd} 2.702e-05 0 3.4e-05 0 3.402e-05 {vdd})
vd1       D1 0 pwl(0 0 1.5e-05 0 1.502e-05 {vdd} 2.7e-05 {vdd} 2.702e-05 0)
vdb1      DB1 0 pwl(0 {vdd} 1.5e-05 {vdd} 1.502e-05 0 2.7e-05 0 2.702e-05 {vdd})
vinj5     INJ5 0 pwl(0 0 0.000103 0 0.00010302 {vdd} 0.000111 {vdd} 0.00011102 0)
vinj4     INJ4 0 pwl(0 0 9.5e-05 0 9.502e-05 {vdd} 0.000103 {vdd} 0.00010302 0)
vinj3     INJ3 0 pwl(0 0 8.7e-05 0 8.702e-05 {vdd} 9.5e-05 {vdd} 9.502e-05 0)
vinj2     INJ2 0 pwl(0 0 7.9e-05 0 7.902e-05 {vdd} 8.7e-05 {vdd} 8.702e-05 0)
vinj1     INJ1 0 pwl(0 0 7.1e-05 0 7.102e-05 {vdd} 7.9e-05 {vdd} 7.902e-05 0)
vinj0     INJ0 0 pwl(0 0 6.3e-05 0 6.302e-05 {vdd} 7.1e-05 {vdd} 7.102e-05 0)
vcal      CAL 0 pwl(0 0 5.5e-05 0 5.502e-05 {vdd} 0.000111 {vdd} 0.00011102 0)
vhold     HOLD 0 pwl(0 {vdd} 0.000173 {vdd} 0.00017302 0)
istep5   VSS N5 pwl(0 0 0.000173 0 0.00017302 1.546875e-05 0.0001734 1.546875e-05 0.00017342 1.596875e-05 0.000174 1.596875e-05 0.00017402 1.546875e-05)
istep4   VSS N4 pwl(0 0 0.000173 0 0.00017302 7.46875e-06 0.0001734 7.46875e-06 0.00017342 7.96875e-06 0.000174 7.96875e-06 0.00017402 7.46875e-06)
istep3   VSS N3 pwl(0 0 0.000173 0 0.00017302 3.46875e-06 0.0001734 3.46875e-06 0.00017342 3.96875e-06 0.000174 3.96875e-06 0.00017402 3.46875e-06)
istep2   VSS N2 pwl(0 0 0.000173 0 0.00017302 1.46875e-06 0.0001734 1.46875e-06 0.00017342 1.96875e-06 0.000174 1.96875e-06 0.00017402 1.46875e-06)
istep1   VSS N1 pwl(0 0 0.000173 0 0.00017302 4.6875e-07 0.0001734 4.6875e-07 0.00017342 9.6875e-07 0.000174 9.6875e-07 0.00017402 4.6875e-07)
istep0   VSS N0 pwl(0 0 0.000173 0 0.00017302 -3.125e-08 0.0001734 -3.125e-08 0.00017342 4.6875e-07 0.000174 4.6875e-07 0.00017402 -3.125e-08)
