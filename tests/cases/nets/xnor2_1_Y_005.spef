// Written by abceff nets -seed 1
// Case net xnor2_1_Y_005: xnor2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_005"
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

*D_NET xnor2_1_Y_005 14.4440536
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand3_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_005:1 0.36110134
2 xnor2_1_Y_005:2 0.722202681
3 xnor2_1_Y_005:3 1.08330402
4 xnor2_1_Y_005:4 1.08330402
5 xnor2_1_Y_005:5 0.722202681
6 xnor2_1_Y_005:6 0.541652011
7 xnor2_1_Y_005:7 0.18055067
8 xnor2_1_Y_005:8 0.18055067
9 xnor2_1_Y_005:9 0.541652011
10 xnor2_1_Y_005:10 0.18055067
11 xnor2_1_Y_005:11 0.18055067
12 xnor2_1_Y_005:12 0.722202681
13 xnor2_1_Y_005:13 0.541652011
14 xnor2_1_Y_005:14 0.18055067
15 xnor2_1_Y_005:15 0.18055067
16 xnor2_1_Y_005:16 0.541652011
17 xnor2_1_Y_005:17 0.18055067
18 xnor2_1_Y_005:18 0.18055067
19 xnor2_1_Y_005:19 1.08330402
20 xnor2_1_Y_005:20 0.722202681
21 xnor2_1_Y_005:21 0.541652011
22 xnor2_1_Y_005:22 0.18055067
23 xnor2_1_Y_005:23 0.18055067
24 xnor2_1_Y_005:24 0.541652011
25 xnor2_1_Y_005:25 0.18055067
26 xnor2_1_Y_005:26 0.18055067
27 xnor2_1_Y_005:27 0.722202681
28 xnor2_1_Y_005:28 0.541652011
29 xnor2_1_Y_005:29 0.18055067
30 xnor2_1_Y_005:30 0.18055067
31 xnor2_1_Y_005:31 0.541652011
32 xnor2_1_Y_005:32 0.18055067
33 xnor2_1_Y_005:33 0.18055067
*RES
1 u0:Y xnor2_1_Y_005:1 0
2 xnor2_1_Y_005:1 xnor2_1_Y_005:2 620.170457
3 xnor2_1_Y_005:2 xnor2_1_Y_005:3 620.170457
4 xnor2_1_Y_005:3 xnor2_1_Y_005:4 620.170457
5 xnor2_1_Y_005:4 xnor2_1_Y_005:5 620.170457
6 xnor2_1_Y_005:5 xnor2_1_Y_005:6 310.085229
7 xnor2_1_Y_005:6 xnor2_1_Y_005:7 310.085229
8 xnor2_1_Y_005:7 u1:A 0
9 xnor2_1_Y_005:6 xnor2_1_Y_005:8 310.085229
10 xnor2_1_Y_005:8 u2:B 0
11 xnor2_1_Y_005:5 xnor2_1_Y_005:9 310.085229
12 xnor2_1_Y_005:9 xnor2_1_Y_005:10 310.085229
13 xnor2_1_Y_005:10 u3:A 0
14 xnor2_1_Y_005:9 xnor2_1_Y_005:11 310.085229
15 xnor2_1_Y_005:11 u4:C 0
16 xnor2_1_Y_005:4 xnor2_1_Y_005:12 620.170457
17 xnor2_1_Y_005:12 xnor2_1_Y_005:13 310.085229
18 xnor2_1_Y_005:13 xnor2_1_Y_005:14 310.085229
19 xnor2_1_Y_005:14 u5:B 0
20 xnor2_1_Y_005:13 xnor2_1_Y_005:15 310.085229
21 xnor2_1_Y_005:15 u6:B 0
22 xnor2_1_Y_005:12 xnor2_1_Y_005:16 310.085229
23 xnor2_1_Y_005:16 xnor2_1_Y_005:17 310.085229
24 xnor2_1_Y_005:17 u7:A 0
25 xnor2_1_Y_005:16 xnor2_1_Y_005:18 310.085229
26 xnor2_1_Y_005:18 u8:A 0
27 xnor2_1_Y_005:3 xnor2_1_Y_005:19 620.170457
28 xnor2_1_Y_005:19 xnor2_1_Y_005:20 620.170457
29 xnor2_1_Y_005:20 xnor2_1_Y_005:21 310.085229
30 xnor2_1_Y_005:21 xnor2_1_Y_005:22 310.085229
31 xnor2_1_Y_005:22 u9:A 0
32 xnor2_1_Y_005:21 xnor2_1_Y_005:23 310.085229
33 xnor2_1_Y_005:23 u10:B 0
34 xnor2_1_Y_005:20 xnor2_1_Y_005:24 310.085229
35 xnor2_1_Y_005:24 xnor2_1_Y_005:25 310.085229
36 xnor2_1_Y_005:25 u11:A 0
37 xnor2_1_Y_005:24 xnor2_1_Y_005:26 310.085229
38 xnor2_1_Y_005:26 u12:B 0
39 xnor2_1_Y_005:19 xnor2_1_Y_005:27 620.170457
40 xnor2_1_Y_005:27 xnor2_1_Y_005:28 310.085229
41 xnor2_1_Y_005:28 xnor2_1_Y_005:29 310.085229
42 xnor2_1_Y_005:29 u13:B 0
43 xnor2_1_Y_005:28 xnor2_1_Y_005:30 310.085229
44 xnor2_1_Y_005:30 u14:B 0
45 xnor2_1_Y_005:27 xnor2_1_Y_005:31 310.085229
46 xnor2_1_Y_005:31 xnor2_1_Y_005:32 310.085229
47 xnor2_1_Y_005:32 u15:A 0
48 xnor2_1_Y_005:31 xnor2_1_Y_005:33 310.085229
49 xnor2_1_Y_005:33 u16:B 0
*END
