* reference mean 1.170 fF, just above the array's most 1.169 fF
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 P_1_0 0.2f
C1 P_0_0 VSS 0.8f
C2 P_0_1 VSS 0.869f
C3 P_0_1 EN 0.3f
C4 P_1_0 VDD 0.9f
C5 P_1_1 VSS 1.05f
.ends ccro

.subckt ccro_ref P_0 P_1 EN VDD VSS
C0 P_0 P_1 0.1f
C1 P_0 VSS 1.06f
C2 P_1 VSS 1.08f
.ends ccro_ref
