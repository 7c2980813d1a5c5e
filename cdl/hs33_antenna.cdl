* hs33_antenna: antenna diode (the function of the kit's sg13g2_antennanp).
* Hand-written LVS reference. DD0: n+/substrate diode (dantenna, anode VSS,
* cathode A), DD1: p+/NWell diode (dpantenna, anode A, cathode VDD); both
* reverse-biased while A stays between the rails.
.SUBCKT hs33_antenna A VDD VSS
DD0 VSS A dantenna m=1 w=0.41u l=0.625u a=0.25625p p=2.07u
DD1 A VDD dpantenna m=1 w=0.41u l=0.945u a=0.38745p p=2.71u
.ENDS
