* a capacitor value that is not a number
.subckt garbled_value P_0 P_1 VSS
C0 P_0 VSS 1.0f
C1 P_1 VSS 1.0q
.ends garbled_value
