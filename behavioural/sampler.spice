* sampler (behavioural): ideal switches (100 ohm) onto Cs = 25 fF, tracking while REF is high.
.subckt sampler VDD VSS INP INN REF REFB SP SN
s1 INP SP REF VSS bh_sw
s2 INN SN REF VSS bh_sw
csp SP VSS 25f
csn SN VSS 25f
.ends sampler
