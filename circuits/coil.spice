* coil: the tank inductor of the vco, a pi model kept outside the drawn core (R3 draws only the core).
* Ports: TP TN VSS.
* R_s = omega0 L / Q = 2 pi 4.77 GHz x 1.0 nH / 10 = 3.0 ohm, so R_p = (omega L)^2 / R_s = 300 ohm at 4.77 GHz and grows as f^2.
* Note: a series-R model (not a fixed shunt R) so the tank loss follows f^2 across the 16 bands as the
* plan's DR-9 arithmetic assumes. Port capacitors: a 1.0 nH differential spiral on the thick top metal,
* about 200 um across with a 10 um track, has about 100 fF of winding to substrate; half of it is put at
* each port (estimate, 50 fF a side). No substrate loss is modelled beyond Q = 10.
.subckt coil TP TN VSS
l1 TP nm 1.0n ; L_diff = 1.0 nH (plan)
r1 nm TN 3.0 ; R_s = 2 pi 4.77G x 1n / 10 for Q = 10 at 4.77 GHz
cp TP VSS 50f ; port capacitor: half of ~100 fF winding-to-substrate (estimate)
cn TN VSS 50f ; port capacitor: half of ~100 fF winding-to-substrate (estimate)
.ends coil
