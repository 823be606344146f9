// Written by abceff nets -seed 1
// Case net nand2_1_Y_007: nand2_1 Y driving a comb of fanout 19 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_007"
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

*D_NET nand2_1_Y_007 16.6569989
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:C I *D sky130_fd_sc_hd__nand3_1
*I u18:B I *D sky130_fd_sc_hd__xnor2_1
*I u19:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 nand2_1_Y_007:1 0.0762334045
2 nand2_1_Y_007:2 0.51457548
3 nand2_1_Y_007:3 0.362108671
4 nand2_1_Y_007:4 0.51457548
5 nand2_1_Y_007:5 0.362108671
6 nand2_1_Y_007:6 0.51457548
7 nand2_1_Y_007:7 0.362108671
8 nand2_1_Y_007:8 0.51457548
9 nand2_1_Y_007:9 0.362108671
10 nand2_1_Y_007:10 0.51457548
11 nand2_1_Y_007:11 0.362108671
12 nand2_1_Y_007:12 0.51457548
13 nand2_1_Y_007:13 0.362108671
14 nand2_1_Y_007:14 0.51457548
15 nand2_1_Y_007:15 0.362108671
16 nand2_1_Y_007:16 0.51457548
17 nand2_1_Y_007:17 0.362108671
18 nand2_1_Y_007:18 0.51457548
19 nand2_1_Y_007:19 0.362108671
20 nand2_1_Y_007:20 0.51457548
21 nand2_1_Y_007:21 0.362108671
22 nand2_1_Y_007:22 0.51457548
23 nand2_1_Y_007:23 0.362108671
24 nand2_1_Y_007:24 0.51457548
25 nand2_1_Y_007:25 0.362108671
26 nand2_1_Y_007:26 0.51457548
27 nand2_1_Y_007:27 0.362108671
28 nand2_1_Y_007:28 0.51457548
29 nand2_1_Y_007:29 0.362108671
30 nand2_1_Y_007:30 0.51457548
31 nand2_1_Y_007:31 0.362108671
32 nand2_1_Y_007:32 0.51457548
33 nand2_1_Y_007:33 0.362108671
34 nand2_1_Y_007:34 0.51457548
35 nand2_1_Y_007:35 0.362108671
36 nand2_1_Y_007:36 0.51457548
37 nand2_1_Y_007:37 0.362108671
38 nand2_1_Y_007:38 0.438342076
39 nand2_1_Y_007:39 0.362108671
*RES
1 u0:Y nand2_1_Y_007:1 0
2 nand2_1_Y_007:1 nand2_1_Y_007:2 130.926419
3 nand2_1_Y_007:2 nand2_1_Y_007:3 621.900489
4 nand2_1_Y_007:3 u1:A 0
5 nand2_1_Y_007:2 nand2_1_Y_007:4 130.926419
6 nand2_1_Y_007:4 nand2_1_Y_007:5 621.900489
7 nand2_1_Y_007:5 u2:A 0
8 nand2_1_Y_007:4 nand2_1_Y_007:6 130.926419
9 nand2_1_Y_007:6 nand2_1_Y_007:7 621.900489
10 nand2_1_Y_007:7 u3:A 0
11 nand2_1_Y_007:6 nand2_1_Y_007:8 130.926419
12 nand2_1_Y_007:8 nand2_1_Y_007:9 621.900489
13 nand2_1_Y_007:9 u4:A 0
14 nand2_1_Y_007:8 nand2_1_Y_007:10 130.926419
15 nand2_1_Y_007:10 nand2_1_Y_007:11 621.900489
16 nand2_1_Y_007:11 u5:A 0
17 nand2_1_Y_007:10 nand2_1_Y_007:12 130.926419
18 nand2_1_Y_007:12 nand2_1_Y_007:13 621.900489
19 nand2_1_Y_007:13 u6:B 0
20 nand2_1_Y_007:12 nand2_1_Y_007:14 130.926419
21 nand2_1_Y_007:14 nand2_1_Y_007:15 621.900489
22 nand2_1_Y_007:15 u7:A 0
23 nand2_1_Y_007:14 nand2_1_Y_007:16 130.926419
24 nand2_1_Y_007:16 nand2_1_Y_007:17 621.900489
25 nand2_1_Y_007:17 u8:A 0
26 nand2_1_Y_007:16 nand2_1_Y_007:18 130.926419
27 nand2_1_Y_007:18 nand2_1_Y_007:19 621.900489
28 nand2_1_Y_007:19 u9:A 0
29 nand2_1_Y_007:18 nand2_1_Y_007:20 130.926419
30 nand2_1_Y_007:20 nand2_1_Y_007:21 621.900489
31 nand2_1_Y_007:21 u10:B 0
32 nand2_1_Y_007:20 nand2_1_Y_007:22 130.926419
33 nand2_1_Y_007:22 nand2_1_Y_007:23 621.900489
34 nand2_1_Y_007:23 u11:A 0
35 nand2_1_Y_007:22 nand2_1_Y_007:24 130.926419
36 nand2_1_Y_007:24 nand2_1_Y_007:25 621.900489
37 nand2_1_Y_007:25 u12:B 0
38 nand2_1_Y_007:24 nand2_1_Y_007:26 130.926419
39 nand2_1_Y_007:26 nand2_1_Y_007:27 621.900489
40 nand2_1_Y_007:27 u13:B 0
41 nand2_1_Y_007:26 nand2_1_Y_007:28 130.926419
42 nand2_1_Y_007:28 nand2_1_Y_007:29 621.900489
43 nand2_1_Y_007:29 u14:A 0
44 nand2_1_Y_007:28 nand2_1_Y_007:30 130.926419
45 nand2_1_Y_007:30 nand2_1_Y_007:31 621.900489
46 nand2_1_Y_007:31 u15:B 0
47 nand2_1_Y_007:30 nand2_1_Y_007:32 130.926419
48 nand2_1_Y_007:32 nand2_1_Y_007:33 621.900489
49 nand2_1_Y_007:33 u16:A 0
50 nand2_1_Y_007:32 nand2_1_Y_007:34 130.926419
51 nand2_1_Y_007:34 nand2_1_Y_007:35 621.900489
52 nand2_1_Y_007:35 u17:C 0
53 nand2_1_Y_007:34 nand2_1_Y_007:36 130.926419
54 nand2_1_Y_007:36 nand2_1_Y_007:37 621.900489
55 nand2_1_Y_007:37 u18:B 0
56 nand2_1_Y_007:36 nand2_1_Y_007:38 130.926419
57 nand2_1_Y_007:38 nand2_1_Y_007:39 621.900489
58 nand2_1_Y_007:39 u19:A 0
*END
