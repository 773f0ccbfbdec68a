* coil (behavioural): the behavioural vco holds its own tank; this only ties the ports.
.subckt coil TP TN VSS
rtp TP VSS 1e9
rtn TN VSS 1e9
.ends coil
