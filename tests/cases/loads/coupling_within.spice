* array coupling 0.499 fF at P_0_0, reference coupling 0.1 fF, spread 0.1 fF
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 EN VDD VSS
C0 P_0_0 P_0_1 0.3f
C1 P_0_0 P_1_0 0.199f
C2 P_0_0 VSS 0.501f
C3 P_0_1 VSS 0.75f
C4 P_1_0 VDD 0.901f
C5 P_1_1 VSS 1.05f
.ends ccro

.subckt ccro_ref P_0 P_1 EN VDD VSS
C0 P_0 P_1 0.1f
C1 P_0 VSS 0.95f
C2 P_1 VSS 1.0f
.ends ccro_ref
