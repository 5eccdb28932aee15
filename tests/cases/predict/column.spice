* ---------------------------------------------------------------------------
* column.spice   hand-written flat column for the local-line search
* ---------------------------------------------------------------------------
* Each segment's local pair meets its pass devices, its precharge and one
* access device a row on resistor pieces, as an rc extraction leaves them.
* GBL also meets the write driver's data device and an amplifier gate.
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PREB_L0 PREB_L1 GWL0 GWL1 PREB_G SAE WE DIN DOUT DOUTB GBL GBLX PASS PASSX VDD VSS
X0 GBL__label2xt0 GWL0__label4xt0 segment_0/LBL__label0xt1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X1 segment_0/LBL__label0xt0 segment_0/gwlb GBL__label2xt0 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X2 segment_0/LBL__label0xt6 PREB_L0 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.5u l=0.13u pre_layout=0
X3 segment_0/q0 WL0 segment_0/LBL__label0xt2 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X4 segment_0/q1 WL1 segment_0/LBL__label0xt3 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X5 segment_0/q2 WL2 segment_0/LBL__label0xt4 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X6 segment_0/q3 WL3 segment_0/LBL__label0xt5 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X7 segment_0/q4 WL4 segment_0/LBL__label0xt6 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X8 segment_0/q5 WL5 segment_0/LBL__label0xt7 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X9 segment_0/q6 WL6 segment_0/LBL__label0xt8 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X10 segment_0/q7 WL7 segment_0/LBL__label0xt9 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
R11_LBL0_1 segment_0/LBL segment_0/LBL__label0xt1 12.5
R12_LBL0_0 segment_0/LBL segment_0/LBL__label0xt0 12.5
R13_LBL0_6 segment_0/LBL segment_0/LBL__label0xt6 12.5
R14_LBL0_2 segment_0/LBL segment_0/LBL__label0xt2 12.5
R15_LBL0_3 segment_0/LBL segment_0/LBL__label0xt3 12.5
R16_LBL0_4 segment_0/LBL segment_0/LBL__label0xt4 12.5
R17_LBL0_5 segment_0/LBL segment_0/LBL__label0xt5 12.5
R18_LBL0_6 segment_0/LBL segment_0/LBL__label0xt6 12.5
R19_LBL0_7 segment_0/LBL segment_0/LBL__label0xt7 12.5
R20_LBL0_8 segment_0/LBL segment_0/LBL__label0xt8 12.5
R21_LBL0_9 segment_0/LBL segment_0/LBL__label0xt9 12.5
C22 segment_0/LBL VSS 2.4f
X23 GBLX__label2xt0 GWL0__label4xt0 segment_0/LBLX__label0xt1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X24 segment_0/LBLX__label0xt0 segment_0/gwlb GBLX__label2xt0 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X25 segment_0/LBLX__label0xt6 PREB_L0 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.5u l=0.13u pre_layout=0
X26 segment_0/qb0 WL0 segment_0/LBLX__label0xt2 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X27 segment_0/qb1 WL1 segment_0/LBLX__label0xt3 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X28 segment_0/qb2 WL2 segment_0/LBLX__label0xt4 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X29 segment_0/qb3 WL3 segment_0/LBLX__label0xt5 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X30 segment_0/qb4 WL4 segment_0/LBLX__label0xt6 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X31 segment_0/qb5 WL5 segment_0/LBLX__label0xt7 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X32 segment_0/qb6 WL6 segment_0/LBLX__label0xt8 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X33 segment_0/qb7 WL7 segment_0/LBLX__label0xt9 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
R34_LBLX0_1 segment_0/LBLX segment_0/LBLX__label0xt1 12.5
R35_LBLX0_0 segment_0/LBLX segment_0/LBLX__label0xt0 12.5
R36_LBLX0_6 segment_0/LBLX segment_0/LBLX__label0xt6 12.5
R37_LBLX0_2 segment_0/LBLX segment_0/LBLX__label0xt2 12.5
R38_LBLX0_3 segment_0/LBLX segment_0/LBLX__label0xt3 12.5
R39_LBLX0_4 segment_0/LBLX segment_0/LBLX__label0xt4 12.5
R40_LBLX0_5 segment_0/LBLX segment_0/LBLX__label0xt5 12.5
R41_LBLX0_6 segment_0/LBLX segment_0/LBLX__label0xt6 12.5
R42_LBLX0_7 segment_0/LBLX segment_0/LBLX__label0xt7 12.5
R43_LBLX0_8 segment_0/LBLX segment_0/LBLX__label0xt8 12.5
R44_LBLX0_9 segment_0/LBLX segment_0/LBLX__label0xt9 12.5
C45 segment_0/LBLX VSS 2.4f
X46 segment_0/gwlb GWL0 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.3u l=0.13u pre_layout=0
X47 segment_0/gwlb GWL0 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.45u l=0.13u pre_layout=0
R48 GWL0 GWL0__label4xt0 33.1
X49 GBL__label2xt1 GWL1__label4xt0 segment_1/LBL__label0xt1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X50 segment_1/LBL__label0xt0 segment_1/gwlb GBL__label2xt1 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X51 segment_1/LBL__label0xt6 PREB_L1 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.5u l=0.13u pre_layout=0
X52 segment_1/q0 WL8 segment_1/LBL__label0xt2 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X53 segment_1/q1 WL9 segment_1/LBL__label0xt3 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X54 segment_1/q2 WL10 segment_1/LBL__label0xt4 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X55 segment_1/q3 WL11 segment_1/LBL__label0xt5 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X56 segment_1/q4 WL12 segment_1/LBL__label0xt6 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X57 segment_1/q5 WL13 segment_1/LBL__label0xt7 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X58 segment_1/q6 WL14 segment_1/LBL__label0xt8 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X59 segment_1/q7 WL15 segment_1/LBL__label0xt9 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
R60_LBL1_1 segment_1/LBL segment_1/LBL__label0xt1 12.5
R61_LBL1_0 segment_1/LBL segment_1/LBL__label0xt0 12.5
R62_LBL1_6 segment_1/LBL segment_1/LBL__label0xt6 12.5
R63_LBL1_2 segment_1/LBL segment_1/LBL__label0xt2 12.5
R64_LBL1_3 segment_1/LBL segment_1/LBL__label0xt3 12.5
R65_LBL1_4 segment_1/LBL segment_1/LBL__label0xt4 12.5
R66_LBL1_5 segment_1/LBL segment_1/LBL__label0xt5 12.5
R67_LBL1_6 segment_1/LBL segment_1/LBL__label0xt6 12.5
R68_LBL1_7 segment_1/LBL segment_1/LBL__label0xt7 12.5
R69_LBL1_8 segment_1/LBL segment_1/LBL__label0xt8 12.5
R70_LBL1_9 segment_1/LBL segment_1/LBL__label0xt9 12.5
C71 segment_1/LBL VSS 2.4f
X72 GBLX__label2xt1 GWL1__label4xt0 segment_1/LBLX__label0xt1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X73 segment_1/LBLX__label0xt0 segment_1/gwlb GBLX__label2xt1 VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.3u l=0.13u pre_layout=0
X74 segment_1/LBLX__label0xt6 PREB_L1 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.5u l=0.13u pre_layout=0
X75 segment_1/qb0 WL8 segment_1/LBLX__label0xt2 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X76 segment_1/qb1 WL9 segment_1/LBLX__label0xt3 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X77 segment_1/qb2 WL10 segment_1/LBLX__label0xt4 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X78 segment_1/qb3 WL11 segment_1/LBLX__label0xt5 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X79 segment_1/qb4 WL12 segment_1/LBLX__label0xt6 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X80 segment_1/qb5 WL13 segment_1/LBLX__label0xt7 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X81 segment_1/qb6 WL14 segment_1/LBLX__label0xt8 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
X82 segment_1/qb7 WL15 segment_1/LBLX__label0xt9 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.2u pre_layout=0
R83_LBLX1_1 segment_1/LBLX segment_1/LBLX__label0xt1 12.5
R84_LBLX1_0 segment_1/LBLX segment_1/LBLX__label0xt0 12.5
R85_LBLX1_6 segment_1/LBLX segment_1/LBLX__label0xt6 12.5
R86_LBLX1_2 segment_1/LBLX segment_1/LBLX__label0xt2 12.5
R87_LBLX1_3 segment_1/LBLX segment_1/LBLX__label0xt3 12.5
R88_LBLX1_4 segment_1/LBLX segment_1/LBLX__label0xt4 12.5
R89_LBLX1_5 segment_1/LBLX segment_1/LBLX__label0xt5 12.5
R90_LBLX1_6 segment_1/LBLX segment_1/LBLX__label0xt6 12.5
R91_LBLX1_7 segment_1/LBLX segment_1/LBLX__label0xt7 12.5
R92_LBLX1_8 segment_1/LBLX segment_1/LBLX__label0xt8 12.5
R93_LBLX1_9 segment_1/LBLX segment_1/LBLX__label0xt9 12.5
C94 segment_1/LBLX VSS 2.4f
X95 segment_1/gwlb GWL1 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.3u l=0.13u pre_layout=0
X96 segment_1/gwlb GWL1 VDD VDD sg13_lv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.45u l=0.13u pre_layout=0
R97 GWL1 GWL1__label4xt0 33.1
R98 GBL GBL__label2xt0 15.2
R99 GBL GBL__label2xt1 15.2
R100 GBLX GBLX__label2xt0 15.2
R101 GBLX GBLX__label2xt1 15.2
X102 GBL dinb gbl_stack VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.0u l=0.13u pre_layout=0
X103 GBLX DIN gblx_stack VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.0u l=0.13u pre_layout=0
X104 DP GBL TAIL VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.84u l=0.4u pre_layout=0
X105 DN GBLX TAIL VSS sg13_lv_nmos ad=0.136p pd=1.48u as=76f ps=0.78u w=1.84u l=0.4u pre_layout=0
C106 GBL VSS 8.1f
C107 GBLX VSS 8.1f
.ends column
