* the small array without port P_2_1
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 P_2_0 EN VDD VSS
C0 P_0_0 VSS 1.2f
C1 P_0_1 VSS 0.4f
C2 P_1_0 VSS 0.35f
C3 P_1_1 VSS 0.25f
C4 P_2_0 VSS 1.0f
.ends ccro
