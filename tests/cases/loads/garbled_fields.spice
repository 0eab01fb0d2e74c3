* a capacitor of the array without its value
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 P_1_0 0.2f
C1 P_0_0 VSS 0.8f
C2 P_0_1 VSS
C3 P_1_0 VDD 0.9f
C4 P_1_1 VSS 1.05f
.ends ccro
