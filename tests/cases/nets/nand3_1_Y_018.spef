// Written by abceff nets -seed 1
// Case net nand3_1_Y_018: nand3_1 Y driving a htree of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_018"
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

*D_NET nand3_1_Y_018 2.1524108
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_018:1 0.10762054
2 nand3_1_Y_018:2 0.21524108
3 nand3_1_Y_018:3 0.16143081
4 nand3_1_Y_018:4 0.10762054
5 nand3_1_Y_018:5 0.0807154049
6 nand3_1_Y_018:6 0.026905135
7 nand3_1_Y_018:7 0.026905135
8 nand3_1_Y_018:8 0.0807154049
9 nand3_1_Y_018:9 0.026905135
10 nand3_1_Y_018:10 0.026905135
11 nand3_1_Y_018:11 0.10762054
12 nand3_1_Y_018:12 0.0807154049
13 nand3_1_Y_018:13 0.026905135
14 nand3_1_Y_018:14 0.026905135
15 nand3_1_Y_018:15 0.0807154049
16 nand3_1_Y_018:16 0.026905135
17 nand3_1_Y_018:17 0.026905135
18 nand3_1_Y_018:18 0.16143081
19 nand3_1_Y_018:19 0.10762054
20 nand3_1_Y_018:20 0.0807154049
21 nand3_1_Y_018:21 0.026905135
22 nand3_1_Y_018:22 0.026905135
23 nand3_1_Y_018:23 0.0807154049
24 nand3_1_Y_018:24 0.026905135
25 nand3_1_Y_018:25 0.026905135
26 nand3_1_Y_018:26 0.10762054
27 nand3_1_Y_018:27 0.0807154049
28 nand3_1_Y_018:28 0.026905135
29 nand3_1_Y_018:29 0.026905135
30 nand3_1_Y_018:30 0.0807154049
31 nand3_1_Y_018:31 0.026905135
32 nand3_1_Y_018:32 0.026905135
*RES
1 u0:Y nand3_1_Y_018:1 0
2 nand3_1_Y_018:1 nand3_1_Y_018:2 2.26779309
3 nand3_1_Y_018:2 nand3_1_Y_018:3 1.13389655
4 nand3_1_Y_018:3 nand3_1_Y_018:4 1.13389655
5 nand3_1_Y_018:4 nand3_1_Y_018:5 0.566948273
6 nand3_1_Y_018:5 nand3_1_Y_018:6 0.566948273
7 nand3_1_Y_018:6 u1:A 0
8 nand3_1_Y_018:5 nand3_1_Y_018:7 0.566948273
9 nand3_1_Y_018:7 u2:A 0
10 nand3_1_Y_018:4 nand3_1_Y_018:8 0.566948273
11 nand3_1_Y_018:8 nand3_1_Y_018:9 0.566948273
12 nand3_1_Y_018:9 u3:A 0
13 nand3_1_Y_018:8 nand3_1_Y_018:10 0.566948273
14 nand3_1_Y_018:10 u4:B 0
15 nand3_1_Y_018:3 nand3_1_Y_018:11 1.13389655
16 nand3_1_Y_018:11 nand3_1_Y_018:12 0.566948273
17 nand3_1_Y_018:12 nand3_1_Y_018:13 0.566948273
18 nand3_1_Y_018:13 u5:A 0
19 nand3_1_Y_018:12 nand3_1_Y_018:14 0.566948273
20 nand3_1_Y_018:14 u6:B 0
21 nand3_1_Y_018:11 nand3_1_Y_018:15 0.566948273
22 nand3_1_Y_018:15 nand3_1_Y_018:16 0.566948273
23 nand3_1_Y_018:16 u7:B 0
24 nand3_1_Y_018:15 nand3_1_Y_018:17 0.566948273
25 nand3_1_Y_018:17 u8:A 0
26 nand3_1_Y_018:2 nand3_1_Y_018:18 1.13389655
27 nand3_1_Y_018:18 nand3_1_Y_018:19 1.13389655
28 nand3_1_Y_018:19 nand3_1_Y_018:20 0.566948273
29 nand3_1_Y_018:20 nand3_1_Y_018:21 0.566948273
30 nand3_1_Y_018:21 u9:A 0
31 nand3_1_Y_018:20 nand3_1_Y_018:22 0.566948273
32 nand3_1_Y_018:22 u10:A 0
33 nand3_1_Y_018:19 nand3_1_Y_018:23 0.566948273
34 nand3_1_Y_018:23 nand3_1_Y_018:24 0.566948273
35 nand3_1_Y_018:24 u11:A 0
36 nand3_1_Y_018:23 nand3_1_Y_018:25 0.566948273
37 nand3_1_Y_018:25 u12:A 0
38 nand3_1_Y_018:18 nand3_1_Y_018:26 1.13389655
39 nand3_1_Y_018:26 nand3_1_Y_018:27 0.566948273
40 nand3_1_Y_018:27 nand3_1_Y_018:28 0.566948273
41 nand3_1_Y_018:28 u13:B 0
42 nand3_1_Y_018:27 nand3_1_Y_018:29 0.566948273
43 nand3_1_Y_018:29 u14:A 0
44 nand3_1_Y_018:26 nand3_1_Y_018:30 0.566948273
45 nand3_1_Y_018:30 nand3_1_Y_018:31 0.566948273
46 nand3_1_Y_018:31 u15:A 0
47 nand3_1_Y_018:30 nand3_1_Y_018:32 0.566948273
48 nand3_1_Y_018:32 u16:B 0
*END
