* most total at the first node, P_0_0, least total and largest coupling at the last, P_1_1
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 EN 0.05f
C1 P_0_0 VSS 1.1f
C2 P_0_1 VDD 1.0f
C3 P_1_0 VSS 0.85f
C4 P_1_1 VSS 0.7f
C5 P_1_1 P_0_1 0.1f
C6 P_1_1 P_1_0 0.2f
.ends ccro

.subckt ccro_ref P_0 P_1 EN VDD VSS
C0 P_1 VSS 1.0f
C1 P_0 VSS 0.95f
C2 P_0 P_1 0.1f
.ends ccro_ref
