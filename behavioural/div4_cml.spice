* div4_cml (behavioural): two toggle flip-flops clocked by INP - INN; OUTP/OUTN at 0 / 1.8 V.
.subckt div4_cml VDD VSS INP INN OUTP OUTN IB
rib IB VSS 10k
bd ind VSS V = V(INP) - V(INN)
aad [ind] [ck] bh_adcd
alo lo bh_lo
af1 q1n ck lo lo q1 q1n bh_dff
af2 q2n q1 lo lo q2 q2n bh_dff
aout [q2 q2n] [OUTP OUTN] bh_dac
.ends div4_cml
