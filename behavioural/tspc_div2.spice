* tspc_div2 (behavioural): a toggle flip-flop on CK's rising edge.
.subckt tspc_div2 VDD VSS CK Q
aad [CK] [dck] bh_adc
alo lo bh_lo
af1 qn dck lo lo q qn bh_dff
aout [q] [Q] bh_dac
.ends tspc_div2
