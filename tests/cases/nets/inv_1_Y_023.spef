// Written by abceff nets -seed 1
// Case net inv_1_Y_023: inv_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_023"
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

*D_NET inv_1_Y_023 19.8519991
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_023:1 0.431565198
2 inv_1_Y_023:2 0.863130395
3 inv_1_Y_023:3 0.863130395
4 inv_1_Y_023:4 0.863130395
5 inv_1_Y_023:5 0.863130395
6 inv_1_Y_023:6 0.863130395
7 inv_1_Y_023:7 0.863130395
8 inv_1_Y_023:8 0.863130395
9 inv_1_Y_023:9 0.863130395
10 inv_1_Y_023:10 0.863130395
11 inv_1_Y_023:11 0.863130395
12 inv_1_Y_023:12 0.863130395
13 inv_1_Y_023:13 0.863130395
14 inv_1_Y_023:14 0.863130395
15 inv_1_Y_023:15 0.863130395
16 inv_1_Y_023:16 0.863130395
17 inv_1_Y_023:17 0.863130395
18 inv_1_Y_023:18 0.863130395
19 inv_1_Y_023:19 0.863130395
20 inv_1_Y_023:20 0.863130395
21 inv_1_Y_023:21 0.863130395
22 inv_1_Y_023:22 0.863130395
23 inv_1_Y_023:23 0.863130395
24 inv_1_Y_023:24 0.431565198
*RES
1 u0:Y inv_1_Y_023:1 0
2 inv_1_Y_023:1 inv_1_Y_023:2 741.188016
3 inv_1_Y_023:2 inv_1_Y_023:3 741.188016
4 inv_1_Y_023:3 inv_1_Y_023:4 741.188016
5 inv_1_Y_023:4 inv_1_Y_023:5 741.188016
6 inv_1_Y_023:5 inv_1_Y_023:6 741.188016
7 inv_1_Y_023:6 inv_1_Y_023:7 741.188016
8 inv_1_Y_023:7 inv_1_Y_023:8 741.188016
9 inv_1_Y_023:8 inv_1_Y_023:9 741.188016
10 inv_1_Y_023:9 inv_1_Y_023:10 741.188016
11 inv_1_Y_023:10 inv_1_Y_023:11 741.188016
12 inv_1_Y_023:11 inv_1_Y_023:12 741.188016
13 inv_1_Y_023:12 inv_1_Y_023:13 741.188016
14 inv_1_Y_023:13 inv_1_Y_023:14 741.188016
15 inv_1_Y_023:14 inv_1_Y_023:15 741.188016
16 inv_1_Y_023:15 inv_1_Y_023:16 741.188016
17 inv_1_Y_023:16 inv_1_Y_023:17 741.188016
18 inv_1_Y_023:17 inv_1_Y_023:18 741.188016
19 inv_1_Y_023:18 inv_1_Y_023:19 741.188016
20 inv_1_Y_023:19 inv_1_Y_023:20 741.188016
21 inv_1_Y_023:20 inv_1_Y_023:21 741.188016
22 inv_1_Y_023:21 inv_1_Y_023:22 741.188016
23 inv_1_Y_023:22 inv_1_Y_023:23 741.188016
24 inv_1_Y_023:23 inv_1_Y_023:24 741.188016
25 inv_1_Y_023:24 u1:A 0
*END
