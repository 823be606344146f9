// Written by abceff nets -seed 1
// Case net buf_1_X_024: buf_1 X driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_024"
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

*D_NET buf_1_X_024 21.4404053
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_024:1 0.357340088
2 buf_1_X_024:2 0.714680177
3 buf_1_X_024:3 0.714680177
4 buf_1_X_024:4 0.893350221
5 buf_1_X_024:5 0.536010133
6 buf_1_X_024:6 0.804015199
7 buf_1_X_024:7 0.536010133
8 buf_1_X_024:8 0.804015199
9 buf_1_X_024:9 0.804015199
10 buf_1_X_024:10 0.268005066
11 buf_1_X_024:11 0.268005066
12 buf_1_X_024:12 0.804015199
13 buf_1_X_024:13 0.268005066
14 buf_1_X_024:14 0.268005066
15 buf_1_X_024:15 0.536010133
16 buf_1_X_024:16 0.804015199
17 buf_1_X_024:17 0.804015199
18 buf_1_X_024:18 0.268005066
19 buf_1_X_024:19 0.268005066
20 buf_1_X_024:20 0.804015199
21 buf_1_X_024:21 0.268005066
22 buf_1_X_024:22 0.268005066
23 buf_1_X_024:23 0.536010133
24 buf_1_X_024:24 0.804015199
25 buf_1_X_024:25 0.536010133
26 buf_1_X_024:26 0.804015199
27 buf_1_X_024:27 0.804015199
28 buf_1_X_024:28 0.268005066
29 buf_1_X_024:29 0.268005066
30 buf_1_X_024:30 0.804015199
31 buf_1_X_024:31 0.268005066
32 buf_1_X_024:32 0.268005066
33 buf_1_X_024:33 0.536010133
34 buf_1_X_024:34 0.804015199
35 buf_1_X_024:35 0.804015199
36 buf_1_X_024:36 0.268005066
37 buf_1_X_024:37 0.268005066
38 buf_1_X_024:38 0.804015199
39 buf_1_X_024:39 0.268005066
40 buf_1_X_024:40 0.268005066
*RES
1 u0:X buf_1_X_024:1 0
2 buf_1_X_024:1 buf_1_X_024:2 613.710727
3 buf_1_X_024:2 buf_1_X_024:3 613.710727
4 buf_1_X_024:3 buf_1_X_024:4 613.710727
5 buf_1_X_024:4 buf_1_X_024:5 460.283045
6 buf_1_X_024:5 buf_1_X_024:6 460.283045
7 buf_1_X_024:6 buf_1_X_024:7 460.283045
8 buf_1_X_024:7 buf_1_X_024:8 460.283045
9 buf_1_X_024:8 buf_1_X_024:9 460.283045
10 buf_1_X_024:9 buf_1_X_024:10 460.283045
11 buf_1_X_024:10 u1:A 0
12 buf_1_X_024:9 buf_1_X_024:11 460.283045
13 buf_1_X_024:11 u2:A 0
14 buf_1_X_024:8 buf_1_X_024:12 460.283045
15 buf_1_X_024:12 buf_1_X_024:13 460.283045
16 buf_1_X_024:13 u3:B 0
17 buf_1_X_024:12 buf_1_X_024:14 460.283045
18 buf_1_X_024:14 u4:A 0
19 buf_1_X_024:6 buf_1_X_024:15 460.283045
20 buf_1_X_024:15 buf_1_X_024:16 460.283045
21 buf_1_X_024:16 buf_1_X_024:17 460.283045
22 buf_1_X_024:17 buf_1_X_024:18 460.283045
23 buf_1_X_024:18 u5:A 0
24 buf_1_X_024:17 buf_1_X_024:19 460.283045
25 buf_1_X_024:19 u6:A 0
26 buf_1_X_024:16 buf_1_X_024:20 460.283045
27 buf_1_X_024:20 buf_1_X_024:21 460.283045
28 buf_1_X_024:21 u7:B 0
29 buf_1_X_024:20 buf_1_X_024:22 460.283045
30 buf_1_X_024:22 u8:B 0
31 buf_1_X_024:4 buf_1_X_024:23 460.283045
32 buf_1_X_024:23 buf_1_X_024:24 460.283045
33 buf_1_X_024:24 buf_1_X_024:25 460.283045
34 buf_1_X_024:25 buf_1_X_024:26 460.283045
35 buf_1_X_024:26 buf_1_X_024:27 460.283045
36 buf_1_X_024:27 buf_1_X_024:28 460.283045
37 buf_1_X_024:28 u9:B 0
38 buf_1_X_024:27 buf_1_X_024:29 460.283045
39 buf_1_X_024:29 u10:A 0
40 buf_1_X_024:26 buf_1_X_024:30 460.283045
41 buf_1_X_024:30 buf_1_X_024:31 460.283045
42 buf_1_X_024:31 u11:A 0
43 buf_1_X_024:30 buf_1_X_024:32 460.283045
44 buf_1_X_024:32 u12:A 0
45 buf_1_X_024:24 buf_1_X_024:33 460.283045
46 buf_1_X_024:33 buf_1_X_024:34 460.283045
47 buf_1_X_024:34 buf_1_X_024:35 460.283045
48 buf_1_X_024:35 buf_1_X_024:36 460.283045
49 buf_1_X_024:36 u13:B 0
50 buf_1_X_024:35 buf_1_X_024:37 460.283045
51 buf_1_X_024:37 u14:A 0
52 buf_1_X_024:34 buf_1_X_024:38 460.283045
53 buf_1_X_024:38 buf_1_X_024:39 460.283045
54 buf_1_X_024:39 u15:A 0
55 buf_1_X_024:38 buf_1_X_024:40 460.283045
56 buf_1_X_024:40 u16:A 0
*END
