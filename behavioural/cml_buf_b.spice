* cml_buf_b (behavioural): limiting differential stage, 0.2 V pk a side, 215 ohm output.
.subckt cml_buf_b VDD VSS INP INN OUTP OUTN IB
rib IB VSS 10k
bp np VSS V = 1.6 + 0.2*tanh(3*(V(INP)-V(INN)))
bn nn VSS V = 1.6 - 0.2*tanh(3*(V(INP)-V(INN)))
rp np OUTP 215
rn nn OUTN 215
.ends cml_buf_b
