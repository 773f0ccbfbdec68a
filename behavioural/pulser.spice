* pulser (behavioural): PULSE = not REF and REF delayed by 0.7 ns: high for 0.7 ns after REF falls.
.subckt pulser VDD VSS REF PULSE IB
rib IB VSS 10k
aref [REF] [dref] bh_adc
adel dref drefd bh_del
.model bh_del d_buffer(rise_delay=0.7e-9 fall_delay=0.7e-9)
ainv dref drefn bh_inv
aand [drefn drefd] dp bh_and
adac [dp] [PULSE] bh_dac
.ends pulser
