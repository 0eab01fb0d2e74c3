* ccro, extracted by Magic, cut to the capacitors of P_2_3 (build/extracted/ccro.spice)
.subckt ccro P_0_0 P_0_1 P_0_2 P_0_3 P_0_4 P_0_5 P_0_6 P_1_0 P_1_1 P_1_2 P_1_3 P_1_4 P_1_5 P_1_6 P_2_0 P_2_1 P_2_2 P_2_3 P_2_4 P_2_5 P_2_6 P_3_0 P_3_1 P_3_2 P_3_3 P_3_4 P_3_5 P_3_6 P_4_0 P_4_1 P_4_2 P_4_3 P_4_4 P_4_5 P_4_6 EN VDD VSS
Cw17 EN P_2_3 9.7786e-16
Cw239 P_0_3 P_2_3 1.42e-18
Cw443 P_1_2 P_2_3 3.11e-18
Cw481 P_1_3 P_2_3 1.28745e-15
Cw512 P_1_4 P_2_3 7.808e-17
Cw642 P_2_1 P_2_3 1.292e-17
Cw675 P_2_2 P_2_3 1.15641e-15
Cw706 P_2_3 P_2_4 3.2846e-16
Cw707 P_2_3 P_3_2 1.1165e-16
Cw708 P_2_3 P_3_3 6.1925e-16
Cw709 P_2_3 P_3_4 5.12e-18
Cw710 P_2_3 P_4_3 4.7e-18
Cw711 P_2_3 VDD 1.90578e-15
Cw712 P_2_3 VSS 2.62286e-15
Cw713 P_2_3 enb 1.32056e-15
Cw714 P_2_3 xx_1_3_xcouple_pstack 1.52e-18
Cw715 P_2_3 xx_1_3_xcouple_pstack1 1.28e-18
Cw716 P_2_3 xx_2_3_xcouple_nstack 4.81e-18
Cw717 P_2_3 xx_2_3_xcouple_nstack1 4.752e-17
Cw718 P_2_3 xx_2_3_xcouple_pstack 1.888e-17
Cw719 P_2_3 xx_2_3_xcouple_pstack1 1.3415e-16
Cw720 P_2_3 xx_2_3_xmain_nstack 1.2248e-16
Cw721 P_2_3 xx_2_4_xcouple_nstack 5.22e-18
Cw722 P_2_3 xx_2_4_xcouple_nstack1 1.235e-17
Cw723 P_2_3 xx_2_4_xcouple_pstack 1.385e-17
Cw724 P_2_3 xx_2_4_xcouple_pstack1 2.985e-17
Cw725 P_2_3 xx_2_4_xmain_nstack 6.42e-18
Cw726 P_2_3 xx_3_3_xcouple_nstack 1.71e-18
Cw727 P_2_3 xx_3_3_xcouple_nstack1 1.3e-18
Cw728 P_2_3 xx_3_3_xcouple_pstack 6.12e-18
Cw729 P_2_3 xx_3_3_xcouple_pstack1 5.06e-18
Cw730 P_2_3 xx_3_3_xmain_nstack 1.397e-17
.ends ccro
