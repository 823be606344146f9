// Written by abceff nets -seed 1
// Case net fa_1_SUM_009: fa_1 SUM driving a chain of fanout 35 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_009"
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

*D_NET fa_1_SUM_009 16.6800823
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__nand2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:A I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__nand2_1
*I u21:A I *D sky130_fd_sc_hd__xnor2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:A I *D sky130_fd_sc_hd__nand2_1
*I u24:A I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:B I *D sky130_fd_sc_hd__nand2_1
*I u28:B I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__nand2_1
*I u33:A I *D sky130_fd_sc_hd__xnor2_1
*I u34:A I *D sky130_fd_sc_hd__nand3_1
*I u35:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_009:1 0.23828689
2 fa_1_SUM_009:2 0.476573779
3 fa_1_SUM_009:3 0.476573779
4 fa_1_SUM_009:4 0.476573779
5 fa_1_SUM_009:5 0.476573779
6 fa_1_SUM_009:6 0.476573779
7 fa_1_SUM_009:7 0.476573779
8 fa_1_SUM_009:8 0.476573779
9 fa_1_SUM_009:9 0.476573779
10 fa_1_SUM_009:10 0.476573779
11 fa_1_SUM_009:11 0.476573779
12 fa_1_SUM_009:12 0.476573779
13 fa_1_SUM_009:13 0.476573779
14 fa_1_SUM_009:14 0.476573779
15 fa_1_SUM_009:15 0.476573779
16 fa_1_SUM_009:16 0.476573779
17 fa_1_SUM_009:17 0.476573779
18 fa_1_SUM_009:18 0.476573779
19 fa_1_SUM_009:19 0.476573779
20 fa_1_SUM_009:20 0.476573779
21 fa_1_SUM_009:21 0.476573779
22 fa_1_SUM_009:22 0.476573779
23 fa_1_SUM_009:23 0.476573779
24 fa_1_SUM_009:24 0.476573779
25 fa_1_SUM_009:25 0.476573779
26 fa_1_SUM_009:26 0.476573779
27 fa_1_SUM_009:27 0.476573779
28 fa_1_SUM_009:28 0.476573779
29 fa_1_SUM_009:29 0.476573779
30 fa_1_SUM_009:30 0.476573779
31 fa_1_SUM_009:31 0.476573779
32 fa_1_SUM_009:32 0.476573779
33 fa_1_SUM_009:33 0.476573779
34 fa_1_SUM_009:34 0.476573779
35 fa_1_SUM_009:35 0.476573779
36 fa_1_SUM_009:36 0.23828689
*RES
1 u0:SUM fa_1_SUM_009:1 0
2 fa_1_SUM_009:1 fa_1_SUM_009:2 409.243812
3 fa_1_SUM_009:2 u1:B 0
4 fa_1_SUM_009:2 fa_1_SUM_009:3 409.243812
5 fa_1_SUM_009:3 u2:A 0
6 fa_1_SUM_009:3 fa_1_SUM_009:4 409.243812
7 fa_1_SUM_009:4 u3:A 0
8 fa_1_SUM_009:4 fa_1_SUM_009:5 409.243812
9 fa_1_SUM_009:5 u4:A 0
10 fa_1_SUM_009:5 fa_1_SUM_009:6 409.243812
11 fa_1_SUM_009:6 u5:A 0
12 fa_1_SUM_009:6 fa_1_SUM_009:7 409.243812
13 fa_1_SUM_009:7 u6:B 0
14 fa_1_SUM_009:7 fa_1_SUM_009:8 409.243812
15 fa_1_SUM_009:8 u7:A 0
16 fa_1_SUM_009:8 fa_1_SUM_009:9 409.243812
17 fa_1_SUM_009:9 u8:A 0
18 fa_1_SUM_009:9 fa_1_SUM_009:10 409.243812
19 fa_1_SUM_009:10 u9:B 0
20 fa_1_SUM_009:10 fa_1_SUM_009:11 409.243812
21 fa_1_SUM_009:11 u10:A 0
22 fa_1_SUM_009:11 fa_1_SUM_009:12 409.243812
23 fa_1_SUM_009:12 u11:B 0
24 fa_1_SUM_009:12 fa_1_SUM_009:13 409.243812
25 fa_1_SUM_009:13 u12:A 0
26 fa_1_SUM_009:13 fa_1_SUM_009:14 409.243812
27 fa_1_SUM_009:14 u13:A 0
28 fa_1_SUM_009:14 fa_1_SUM_009:15 409.243812
29 fa_1_SUM_009:15 u14:B 0
30 fa_1_SUM_009:15 fa_1_SUM_009:16 409.243812
31 fa_1_SUM_009:16 u15:A 0
32 fa_1_SUM_009:16 fa_1_SUM_009:17 409.243812
33 fa_1_SUM_009:17 u16:B 0
34 fa_1_SUM_009:17 fa_1_SUM_009:18 409.243812
35 fa_1_SUM_009:18 u17:A 0
36 fa_1_SUM_009:18 fa_1_SUM_009:19 409.243812
37 fa_1_SUM_009:19 u18:B 0
38 fa_1_SUM_009:19 fa_1_SUM_009:20 409.243812
39 fa_1_SUM_009:20 u19:A 0
40 fa_1_SUM_009:20 fa_1_SUM_009:21 409.243812
41 fa_1_SUM_009:21 u20:B 0
42 fa_1_SUM_009:21 fa_1_SUM_009:22 409.243812
43 fa_1_SUM_009:22 u21:A 0
44 fa_1_SUM_009:22 fa_1_SUM_009:23 409.243812
45 fa_1_SUM_009:23 u22:B 0
46 fa_1_SUM_009:23 fa_1_SUM_009:24 409.243812
47 fa_1_SUM_009:24 u23:A 0
48 fa_1_SUM_009:24 fa_1_SUM_009:25 409.243812
49 fa_1_SUM_009:25 u24:A 0
50 fa_1_SUM_009:25 fa_1_SUM_009:26 409.243812
51 fa_1_SUM_009:26 u25:A 0
52 fa_1_SUM_009:26 fa_1_SUM_009:27 409.243812
53 fa_1_SUM_009:27 u26:A 0
54 fa_1_SUM_009:27 fa_1_SUM_009:28 409.243812
55 fa_1_SUM_009:28 u27:B 0
56 fa_1_SUM_009:28 fa_1_SUM_009:29 409.243812
57 fa_1_SUM_009:29 u28:B 0
58 fa_1_SUM_009:29 fa_1_SUM_009:30 409.243812
59 fa_1_SUM_009:30 u29:B 0
60 fa_1_SUM_009:30 fa_1_SUM_009:31 409.243812
61 fa_1_SUM_009:31 u30:A 0
62 fa_1_SUM_009:31 fa_1_SUM_009:32 409.243812
63 fa_1_SUM_009:32 u31:A 0
64 fa_1_SUM_009:32 fa_1_SUM_009:33 409.243812
65 fa_1_SUM_009:33 u32:B 0
66 fa_1_SUM_009:33 fa_1_SUM_009:34 409.243812
67 fa_1_SUM_009:34 u33:A 0
68 fa_1_SUM_009:34 fa_1_SUM_009:35 409.243812
69 fa_1_SUM_009:35 u34:A 0
70 fa_1_SUM_009:35 fa_1_SUM_009:36 409.243812
71 fa_1_SUM_009:36 u35:A 0
*END
