// Written by abceff nets -seed 1
// Case net buf_1_X_028: buf_1 X driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_028"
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

*D_NET buf_1_X_028 15.3345304
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand3_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:C I *D sky130_fd_sc_hd__nand3_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_028:1 0.38336326
2 buf_1_X_028:2 0.76672652
3 buf_1_X_028:3 1.15008978
4 buf_1_X_028:4 1.15008978
5 buf_1_X_028:5 0.76672652
6 buf_1_X_028:6 0.57504489
7 buf_1_X_028:7 0.19168163
8 buf_1_X_028:8 0.19168163
9 buf_1_X_028:9 0.57504489
10 buf_1_X_028:10 0.19168163
11 buf_1_X_028:11 0.19168163
12 buf_1_X_028:12 0.76672652
13 buf_1_X_028:13 0.57504489
14 buf_1_X_028:14 0.19168163
15 buf_1_X_028:15 0.19168163
16 buf_1_X_028:16 0.57504489
17 buf_1_X_028:17 0.19168163
18 buf_1_X_028:18 0.19168163
19 buf_1_X_028:19 1.15008978
20 buf_1_X_028:20 0.76672652
21 buf_1_X_028:21 0.57504489
22 buf_1_X_028:22 0.19168163
23 buf_1_X_028:23 0.19168163
24 buf_1_X_028:24 0.57504489
25 buf_1_X_028:25 0.19168163
26 buf_1_X_028:26 0.19168163
27 buf_1_X_028:27 0.76672652
28 buf_1_X_028:28 0.57504489
29 buf_1_X_028:29 0.19168163
30 buf_1_X_028:30 0.19168163
31 buf_1_X_028:31 0.57504489
32 buf_1_X_028:32 0.19168163
33 buf_1_X_028:33 0.19168163
*RES
1 u0:X buf_1_X_028:1 0
2 buf_1_X_028:1 buf_1_X_028:2 658.404003
3 buf_1_X_028:2 buf_1_X_028:3 658.404003
4 buf_1_X_028:3 buf_1_X_028:4 658.404003
5 buf_1_X_028:4 buf_1_X_028:5 658.404003
6 buf_1_X_028:5 buf_1_X_028:6 329.202002
7 buf_1_X_028:6 buf_1_X_028:7 329.202002
8 buf_1_X_028:7 u1:B 0
9 buf_1_X_028:6 buf_1_X_028:8 329.202002
10 buf_1_X_028:8 u2:C 0
11 buf_1_X_028:5 buf_1_X_028:9 329.202002
12 buf_1_X_028:9 buf_1_X_028:10 329.202002
13 buf_1_X_028:10 u3:B 0
14 buf_1_X_028:9 buf_1_X_028:11 329.202002
15 buf_1_X_028:11 u4:A 0
16 buf_1_X_028:4 buf_1_X_028:12 658.404003
17 buf_1_X_028:12 buf_1_X_028:13 329.202002
18 buf_1_X_028:13 buf_1_X_028:14 329.202002
19 buf_1_X_028:14 u5:B 0
20 buf_1_X_028:13 buf_1_X_028:15 329.202002
21 buf_1_X_028:15 u6:B 0
22 buf_1_X_028:12 buf_1_X_028:16 329.202002
23 buf_1_X_028:16 buf_1_X_028:17 329.202002
24 buf_1_X_028:17 u7:A 0
25 buf_1_X_028:16 buf_1_X_028:18 329.202002
26 buf_1_X_028:18 u8:A 0
27 buf_1_X_028:3 buf_1_X_028:19 658.404003
28 buf_1_X_028:19 buf_1_X_028:20 658.404003
29 buf_1_X_028:20 buf_1_X_028:21 329.202002
30 buf_1_X_028:21 buf_1_X_028:22 329.202002
31 buf_1_X_028:22 u9:A 0
32 buf_1_X_028:21 buf_1_X_028:23 329.202002
33 buf_1_X_028:23 u10:B 0
34 buf_1_X_028:20 buf_1_X_028:24 329.202002
35 buf_1_X_028:24 buf_1_X_028:25 329.202002
36 buf_1_X_028:25 u11:C 0
37 buf_1_X_028:24 buf_1_X_028:26 329.202002
38 buf_1_X_028:26 u12:B 0
39 buf_1_X_028:19 buf_1_X_028:27 658.404003
40 buf_1_X_028:27 buf_1_X_028:28 329.202002
41 buf_1_X_028:28 buf_1_X_028:29 329.202002
42 buf_1_X_028:29 u13:B 0
43 buf_1_X_028:28 buf_1_X_028:30 329.202002
44 buf_1_X_028:30 u14:B 0
45 buf_1_X_028:27 buf_1_X_028:31 329.202002
46 buf_1_X_028:31 buf_1_X_028:32 329.202002
47 buf_1_X_028:32 u15:B 0
48 buf_1_X_028:31 buf_1_X_028:33 329.202002
49 buf_1_X_028:33 u16:B 0
*END
