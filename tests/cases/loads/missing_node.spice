* P_1_1 is a port that no capacitor reaches
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 P_1_0 0.2f
C1 P_0_0 VSS 0.8f
C2 P_0_1 VSS 1.1f
C3 P_1_0 VDD 0.9f
.ends ccro

.subckt ccro_ref P_0 P_1 EN VDD VSS
C0 P_0 P_1 0.1f
C1 P_0 VSS 0.95f
C2 P_1 VSS 1.0f
.ends ccro_ref
