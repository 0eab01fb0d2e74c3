* ccro cut to three stages of two rings, with each kind of capacitor that extraction writes
.subckt ccro P_0_0 P_0_1 P_1_0 P_1_1 P_2_0 P_2_1 EN VDD VSS
X0 P_1_0__a P_0_0__b VSS__c VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
R0 P_0_0 P_0_0__a 12.5
R1 P_0_0 P_0_0__b 40.1
R2 P_1_0 P_1_0__a 8.2
R3 VSS VSS__c 3.3
C0 P_0_0 VSS 1.2f
C1 P_0_0__a P_0_1 0.4f
C2 P_0_0__b P_1_0__a 3.5e-16
C3 P_0_0__a P_0_0__b 5f
C4 P_0_1 VDD__x 0.9f
C5 P_1_0 P_1_1 0.25f
C6 P_1_1 xx_1_1_stack 0.3f
C7 P_2_0 VSS__c 1.0f
C8 P_2_0 P_2_1 0.15f
C9 P_2_1 EN 0.6f
C10 P_1_1 P_2_1 2e-16
C11 P_0_1 P_2_0 0.05f
.ends ccro
