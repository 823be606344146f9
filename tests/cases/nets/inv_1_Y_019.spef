// Written by abceff nets -seed 1
// Case net inv_1_Y_019: inv_1 Y driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_019"
*DATE ""
*VENDOR "abceff"
*PROGRAM "abceff"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET inv_1_Y_019 15.0706206
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_019:1 0.376765515
2 inv_1_Y_019:2 0.753531031
3 inv_1_Y_019:3 0.753531031
4 inv_1_Y_019:4 0.753531031
5 inv_1_Y_019:5 0.753531031
6 inv_1_Y_019:6 0.753531031
7 inv_1_Y_019:7 0.753531031
8 inv_1_Y_019:8 0.753531031
9 inv_1_Y_019:9 0.753531031
10 inv_1_Y_019:10 0.753531031
11 inv_1_Y_019:11 0.753531031
12 inv_1_Y_019:12 0.753531031
13 inv_1_Y_019:13 0.753531031
14 inv_1_Y_019:14 0.753531031
15 inv_1_Y_019:15 0.753531031
16 inv_1_Y_019:16 0.753531031
17 inv_1_Y_019:17 0.753531031
18 inv_1_Y_019:18 0.753531031
19 inv_1_Y_019:19 0.753531031
20 inv_1_Y_019:20 0.753531031
21 inv_1_Y_019:21 0.376765515
*RES
1 u0:Y inv_1_Y_019:1 0
2 inv_1_Y_019:1 inv_1_Y_019:2 8.63777426
3 inv_1_Y_019:2 inv_1_Y_019:3 8.63777426
4 inv_1_Y_019:3 inv_1_Y_019:4 8.63777426
5 inv_1_Y_019:4 inv_1_Y_019:5 8.63777426
6 inv_1_Y_019:5 inv_1_Y_019:6 8.63777426
7 inv_1_Y_019:6 inv_1_Y_019:7 8.63777426
8 inv_1_Y_019:7 inv_1_Y_019:8 8.63777426
9 inv_1_Y_019:8 inv_1_Y_019:9 8.63777426
10 inv_1_Y_019:9 inv_1_Y_019:10 8.63777426
11 inv_1_Y_019:10 inv_1_Y_019:11 8.63777426
12 inv_1_Y_019:11 inv_1_Y_019:12 8.63777426
13 inv_1_Y_019:12 inv_1_Y_019:13 8.63777426
14 inv_1_Y_019:13 inv_1_Y_019:14 8.63777426
15 inv_1_Y_019:14 inv_1_Y_019:15 8.63777426
16 inv_1_Y_019:15 inv_1_Y_019:16 8.63777426
17 inv_1_Y_019:16 inv_1_Y_019:17 8.63777426
18 inv_1_Y_019:17 inv_1_Y_019:18 8.63777426
19 inv_1_Y_019:18 inv_1_Y_019:19 8.63777426
20 inv_1_Y_019:19 inv_1_Y_019:20 8.63777426
21 inv_1_Y_019:20 inv_1_Y_019:21 8.63777426
22 inv_1_Y_019:21 u1:B 0
*END
