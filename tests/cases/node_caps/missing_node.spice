* P_2 is a port that no capacitor reaches
.subckt missing_node P_0 P_1 P_2 VSS
C0 P_0 VSS 1.0f
C1 P_1 VSS 1.0f
C2 P_0 P_1 0.1f
.ends missing_node
