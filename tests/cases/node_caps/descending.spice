* three nodes, most first
.subckt descending P_0 P_1 P_2 VDD VSS
Cw0 P_0 VSS 1.5f
Cw1 P_1 VSS 1.0f
Cw2 P_2 VSS 0.6f
Cw3 P_2 P_1 0.2f
Cw4 P_0 VDD 0.5f
Cw5 P_1 VDD 0.3f
.ends descending
