// Written by abceff nets -seed 1
// Case net nand3_1_Y_017: nand3_1 Y driving a htree of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_017"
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

*D_NET nand3_1_Y_017 0.832410732
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:C I *D sky130_fd_sc_hd__nand3_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_017:1 0.0416205366
2 nand3_1_Y_017:2 0.0832410732
3 nand3_1_Y_017:3 0.0624308049
4 nand3_1_Y_017:4 0.0416205366
5 nand3_1_Y_017:5 0.0312154025
6 nand3_1_Y_017:6 0.0104051342
7 nand3_1_Y_017:7 0.0104051342
8 nand3_1_Y_017:8 0.0312154025
9 nand3_1_Y_017:9 0.0104051342
10 nand3_1_Y_017:10 0.0104051342
11 nand3_1_Y_017:11 0.0416205366
12 nand3_1_Y_017:12 0.0312154025
13 nand3_1_Y_017:13 0.0104051342
14 nand3_1_Y_017:14 0.0104051342
15 nand3_1_Y_017:15 0.0312154025
16 nand3_1_Y_017:16 0.0104051342
17 nand3_1_Y_017:17 0.0104051342
18 nand3_1_Y_017:18 0.0624308049
19 nand3_1_Y_017:19 0.0416205366
20 nand3_1_Y_017:20 0.0312154025
21 nand3_1_Y_017:21 0.0104051342
22 nand3_1_Y_017:22 0.0104051342
23 nand3_1_Y_017:23 0.0312154025
24 nand3_1_Y_017:24 0.0104051342
25 nand3_1_Y_017:25 0.0104051342
26 nand3_1_Y_017:26 0.0416205366
27 nand3_1_Y_017:27 0.0312154025
28 nand3_1_Y_017:28 0.0104051342
29 nand3_1_Y_017:29 0.0104051342
30 nand3_1_Y_017:30 0.0312154025
31 nand3_1_Y_017:31 0.0104051342
32 nand3_1_Y_017:32 0.0104051342
*RES
1 u0:Y nand3_1_Y_017:1 0
2 nand3_1_Y_017:1 nand3_1_Y_017:2 0.877033004
3 nand3_1_Y_017:2 nand3_1_Y_017:3 0.438516502
4 nand3_1_Y_017:3 nand3_1_Y_017:4 0.438516502
5 nand3_1_Y_017:4 nand3_1_Y_017:5 0.219258251
6 nand3_1_Y_017:5 nand3_1_Y_017:6 0.219258251
7 nand3_1_Y_017:6 u1:B 0
8 nand3_1_Y_017:5 nand3_1_Y_017:7 0.219258251
9 nand3_1_Y_017:7 u2:B 0
10 nand3_1_Y_017:4 nand3_1_Y_017:8 0.219258251
11 nand3_1_Y_017:8 nand3_1_Y_017:9 0.219258251
12 nand3_1_Y_017:9 u3:B 0
13 nand3_1_Y_017:8 nand3_1_Y_017:10 0.219258251
14 nand3_1_Y_017:10 u4:A 0
15 nand3_1_Y_017:3 nand3_1_Y_017:11 0.438516502
16 nand3_1_Y_017:11 nand3_1_Y_017:12 0.219258251
17 nand3_1_Y_017:12 nand3_1_Y_017:13 0.219258251
18 nand3_1_Y_017:13 u5:A 0
19 nand3_1_Y_017:12 nand3_1_Y_017:14 0.219258251
20 nand3_1_Y_017:14 u6:A 0
21 nand3_1_Y_017:11 nand3_1_Y_017:15 0.219258251
22 nand3_1_Y_017:15 nand3_1_Y_017:16 0.219258251
23 nand3_1_Y_017:16 u7:B 0
24 nand3_1_Y_017:15 nand3_1_Y_017:17 0.219258251
25 nand3_1_Y_017:17 u8:B 0
26 nand3_1_Y_017:2 nand3_1_Y_017:18 0.438516502
27 nand3_1_Y_017:18 nand3_1_Y_017:19 0.438516502
28 nand3_1_Y_017:19 nand3_1_Y_017:20 0.219258251
29 nand3_1_Y_017:20 nand3_1_Y_017:21 0.219258251
30 nand3_1_Y_017:21 u9:B 0
31 nand3_1_Y_017:20 nand3_1_Y_017:22 0.219258251
32 nand3_1_Y_017:22 u10:A 0
33 nand3_1_Y_017:19 nand3_1_Y_017:23 0.219258251
34 nand3_1_Y_017:23 nand3_1_Y_017:24 0.219258251
35 nand3_1_Y_017:24 u11:B 0
36 nand3_1_Y_017:23 nand3_1_Y_017:25 0.219258251
37 nand3_1_Y_017:25 u12:A 0
38 nand3_1_Y_017:18 nand3_1_Y_017:26 0.438516502
39 nand3_1_Y_017:26 nand3_1_Y_017:27 0.219258251
40 nand3_1_Y_017:27 nand3_1_Y_017:28 0.219258251
41 nand3_1_Y_017:28 u13:C 0
42 nand3_1_Y_017:27 nand3_1_Y_017:29 0.219258251
43 nand3_1_Y_017:29 u14:B 0
44 nand3_1_Y_017:26 nand3_1_Y_017:30 0.219258251
45 nand3_1_Y_017:30 nand3_1_Y_017:31 0.219258251
46 nand3_1_Y_017:31 u15:B 0
47 nand3_1_Y_017:30 nand3_1_Y_017:32 0.219258251
48 nand3_1_Y_017:32 u16:B 0
*END
