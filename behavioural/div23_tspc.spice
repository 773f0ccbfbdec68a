* div23_tspc (behavioural): the same /2/3 state machine as div23_cml, clocked by CK (CMOS).
.subckt div23_tspc VDD VSS CK MI MO P Q
amp [CK MI P] [dck dmi dp] bh_adc
alo lo bh_lo
anr [q1 q0] a bh_nor
aan [q0 dp dmi] d1 bh_and
af0 a dck lo lo q0 q0n bh_dff
af1 d1 dck lo lo q1 q1n bh_dff
amo [dmi q0] dmo bh_and
aout [a dmo] [Q MO] bh_dac
.ends div23_tspc
