* P_1_0 is not a port of the array, and the reference ring has one stage less than the array
.subckt ccro P_0_0 P_0_1 P_1_1 EN VDD VSS
C0 P_0_0 P_1_1 0.2f
C1 P_0_0 VSS 0.8f
C2 P_0_1 VSS 1.1f
C3 P_1_1 VDD 0.9f
C4 P_1_0 VSS 1.0f
.ends ccro

.subckt ccro_ref P_0 EN VDD VSS
C0 P_0 VSS 1.05f
.ends ccro_ref
