* ref_buf (behavioural): OUT follows IN, OUTB its complement, 0 / 1.8 V, 20 ps edges.
.subckt ref_buf VDD VSS IN OUT OUTB
aad [IN] [d] bh_adc
ainv d dn bh_inv
aout [d dn] [OUT OUTB] bh_dac
.ends ref_buf
