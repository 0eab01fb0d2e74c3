* the small array with no capacitor on P_1_1
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 P_2_0 P_2_1 EN VDD VSS
R0 P_1_1 P_1_1__a 10.0
C0 P_0_0 VSS 1.2f
C1 P_0_1 VSS 0.4f
C2 P_1_0 VSS 0.35f
C3 P_1_1__a P_1_1 0.25f
C4 P_2_0 VSS 1.0f
C5 P_2_1 VSS 0.6f
.ends ccro
