* a capacitor without its value
.subckt garbled_fields P_0 P_1 VSS
C0 P_0 VSS 1.0f
C1 P_1 VSS
.ends garbled_fields
