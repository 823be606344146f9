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

*D_NET nand3_1_Y_017 11.7873107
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
1 nand3_1_Y_017:1 0.294682768
2 nand3_1_Y_017:2 0.589365537
3 nand3_1_Y_017:3 0.884048305
4 nand3_1_Y_017:4 0.884048305
5 nand3_1_Y_017:5 0.589365537
6 nand3_1_Y_017:6 0.442024152
7 nand3_1_Y_017:7 0.147341384
8 nand3_1_Y_017:8 0.147341384
9 nand3_1_Y_017:9 0.442024152
10 nand3_1_Y_017:10 0.147341384
11 nand3_1_Y_017:11 0.147341384
12 nand3_1_Y_017:12 0.589365537
13 nand3_1_Y_017:13 0.442024152
14 nand3_1_Y_017:14 0.147341384
15 nand3_1_Y_017:15 0.147341384
16 nand3_1_Y_017:16 0.442024152
17 nand3_1_Y_017:17 0.147341384
18 nand3_1_Y_017:18 0.147341384
19 nand3_1_Y_017:19 0.884048305
20 nand3_1_Y_017:20 0.589365537
21 nand3_1_Y_017:21 0.442024152
22 nand3_1_Y_017:22 0.147341384
23 nand3_1_Y_017:23 0.147341384
24 nand3_1_Y_017:24 0.442024152
25 nand3_1_Y_017:25 0.147341384
26 nand3_1_Y_017:26 0.147341384
27 nand3_1_Y_017:27 0.589365537
28 nand3_1_Y_017:28 0.442024152
29 nand3_1_Y_017:29 0.147341384
30 nand3_1_Y_017:30 0.147341384
31 nand3_1_Y_017:31 0.442024152
32 nand3_1_Y_017:32 0.147341384
33 nand3_1_Y_017:33 0.147341384
*RES
1 u0:Y nand3_1_Y_017:1 0
2 nand3_1_Y_017:1 nand3_1_Y_017:2 6.20959109
3 nand3_1_Y_017:2 nand3_1_Y_017:3 6.20959109
4 nand3_1_Y_017:3 nand3_1_Y_017:4 6.20959109
5 nand3_1_Y_017:4 nand3_1_Y_017:5 6.20959109
6 nand3_1_Y_017:5 nand3_1_Y_017:6 3.10479555
7 nand3_1_Y_017:6 nand3_1_Y_017:7 3.10479555
8 nand3_1_Y_017:7 u1:B 0
9 nand3_1_Y_017:6 nand3_1_Y_017:8 3.10479555
10 nand3_1_Y_017:8 u2:B 0
11 nand3_1_Y_017:5 nand3_1_Y_017:9 3.10479555
12 nand3_1_Y_017:9 nand3_1_Y_017:10 3.10479555
13 nand3_1_Y_017:10 u3:B 0
14 nand3_1_Y_017:9 nand3_1_Y_017:11 3.10479555
15 nand3_1_Y_017:11 u4:A 0
16 nand3_1_Y_017:4 nand3_1_Y_017:12 6.20959109
17 nand3_1_Y_017:12 nand3_1_Y_017:13 3.10479555
18 nand3_1_Y_017:13 nand3_1_Y_017:14 3.10479555
19 nand3_1_Y_017:14 u5:A 0
20 nand3_1_Y_017:13 nand3_1_Y_017:15 3.10479555
21 nand3_1_Y_017:15 u6:A 0
22 nand3_1_Y_017:12 nand3_1_Y_017:16 3.10479555
23 nand3_1_Y_017:16 nand3_1_Y_017:17 3.10479555
24 nand3_1_Y_017:17 u7:B 0
25 nand3_1_Y_017:16 nand3_1_Y_017:18 3.10479555
26 nand3_1_Y_017:18 u8:B 0
27 nand3_1_Y_017:3 nand3_1_Y_017:19 6.20959109
28 nand3_1_Y_017:19 nand3_1_Y_017:20 6.20959109
29 nand3_1_Y_017:20 nand3_1_Y_017:21 3.10479555
30 nand3_1_Y_017:21 nand3_1_Y_017:22 3.10479555
31 nand3_1_Y_017:22 u9:B 0
32 nand3_1_Y_017:21 nand3_1_Y_017:23 3.10479555
33 nand3_1_Y_017:23 u10:A 0
34 nand3_1_Y_017:20 nand3_1_Y_017:24 3.10479555
35 nand3_1_Y_017:24 nand3_1_Y_017:25 3.10479555
36 nand3_1_Y_017:25 u11:B 0
37 nand3_1_Y_017:24 nand3_1_Y_017:26 3.10479555
38 nand3_1_Y_017:26 u12:A 0
39 nand3_1_Y_017:19 nand3_1_Y_017:27 6.20959109
40 nand3_1_Y_017:27 nand3_1_Y_017:28 3.10479555
41 nand3_1_Y_017:28 nand3_1_Y_017:29 3.10479555
42 nand3_1_Y_017:29 u13:C 0
43 nand3_1_Y_017:28 nand3_1_Y_017:30 3.10479555
44 nand3_1_Y_017:30 u14:B 0
45 nand3_1_Y_017:27 nand3_1_Y_017:31 3.10479555
46 nand3_1_Y_017:31 nand3_1_Y_017:32 3.10479555
47 nand3_1_Y_017:32 u15:B 0
48 nand3_1_Y_017:31 nand3_1_Y_017:33 3.10479555
49 nand3_1_Y_017:33 u16:B 0
*END
