* spread of 0.169 fF
.subckt within_limit P_0 P_1 VSS
C0 P_0 VSS 1.000f
C1 P_1 VSS 1.169f
.ends within_limit
