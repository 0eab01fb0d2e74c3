* least total and largest coupling at the first node, P_0_0, most total at the last, P_1_1
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 P_0_1 0.2f
C1 P_0_0 P_1_0 0.1f
C2 P_0_0 VSS 0.7f
C3 P_0_1 VSS 0.85f
C4 P_1_0 VDD 1.0f
C5 P_1_1 VSS 1.1f
C6 P_1_1 EN 0.05f
.ends ccro

.subckt ccro_ref P_0 P_1 EN VDD VSS
C0 P_0 P_1 0.1f
C1 P_0 VSS 0.95f
C2 P_1 VSS 1.0f
.ends ccro_ref
