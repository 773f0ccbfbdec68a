* div23_cml (behavioural): a /2/3 cell as a three-state machine clocked by INP - INN:
* A (out 1) -> B (out 0) -> A, or B -> C (out 0) -> A when P and MI (a swallowed cycle);
* MO = MI and B: one input period per output period, to the previous cell. Levels 0 / 1.8 V.
.subckt div23_cml VDD VSS INP INN MI MO P OUTP OUTN IB
rib IB VSS 10k
bd ind VSS V = V(INP) - V(INN)
ack [ind] [ck] bh_adcd
amp [MI P] [dmi dp] bh_adc
alo lo bh_lo
* state (q1 q0): A = 00, B = 01, C = 10; in A now: a = ~q1 ~q0 (the output); q0' = a; q1' = q0 P MI
anr [q1 q0] a bh_nor
aan [q0 dp dmi] d1 bh_and
af0 a ck lo lo q0 q0n bh_dff
af1 d1 ck lo lo q1 q1n bh_dff
amo [dmi q0] dmo bh_and
ainv a an bh_inv
aout [a an dmo] [OUTP OUTN MO] bh_dac
.ends div23_cml
