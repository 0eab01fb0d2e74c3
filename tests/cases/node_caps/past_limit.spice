* spread of 0.171 fF
.subckt past_limit P_0 P_1 VSS
C0 P_0 VSS 1.000f
C1 P_1 VSS 1.171f
.ends past_limit
