* pfd_dz (behavioural): tri-state PFD with a 100 ps reset delay; the dead zone (250 ps) and OUTSIDE
* act on the difference pulses UP.~DN and DN.~UP; with DZEN the pump sees only their excess.
.subckt pfd_dz VDD VSS REF DIV DZEN UP DN OUTSIDE CLR
aad [REF DIV DZEN CLR] [r d dz dclr] bh_adc
ahi hi bh_hi
alo lo bh_lo
afu hi r lo rst u un bh_dff
afd hi d lo rst n nn bh_dff
aud [u n] ud bh_and
ard ud rst bh_rdel
.model bh_rdel d_buffer(rise_delay=100e-12 fall_delay=1e-12)
adu [u nn] du bh_and
add [n un] dd bh_and
adzu du dud bh_dz
adzd dd ddd bh_dz
.model bh_dz d_buffer(rise_delay=250e-12 fall_delay=1e-12)
aeu [du dud] eu bh_and
aed [dd ddd] ed bh_and
aor [eu ed] ex bh_or
aos hi ex lo dclr os osn bh_dff
adzn dz dzn bh_inv
apu1 [dz eu] pu1 bh_and
apu2 [dzn u] pu2 bh_and
apu [pu1 pu2] pu bh_or
apd1 [dz ed] pd1 bh_and
apd2 [dzn n] pd2 bh_and
apd [pd1 pd2] pd bh_or
aout [pu pd os] [UP DN OUTSIDE] bh_dac
.ends pfd_dz
