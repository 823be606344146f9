// Written by abceff nets -seed 1
// Case net fa_1_COUT_026: fa_1 COUT driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_026"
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

*D_NET fa_1_COUT_026 33.3230405
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_026:1 0.416538007
2 fa_1_COUT_026:2 0.833076013
3 fa_1_COUT_026:3 0.833076013
4 fa_1_COUT_026:4 0.833076013
5 fa_1_COUT_026:5 1.24961402
6 fa_1_COUT_026:6 0.833076013
7 fa_1_COUT_026:7 1.24961402
8 fa_1_COUT_026:8 0.833076013
9 fa_1_COUT_026:9 1.24961402
10 fa_1_COUT_026:10 1.24961402
11 fa_1_COUT_026:11 0.416538007
12 fa_1_COUT_026:12 0.416538007
13 fa_1_COUT_026:13 1.24961402
14 fa_1_COUT_026:14 0.416538007
15 fa_1_COUT_026:15 0.416538007
16 fa_1_COUT_026:16 0.833076013
17 fa_1_COUT_026:17 1.24961402
18 fa_1_COUT_026:18 1.24961402
19 fa_1_COUT_026:19 0.416538007
20 fa_1_COUT_026:20 0.416538007
21 fa_1_COUT_026:21 1.24961402
22 fa_1_COUT_026:22 0.416538007
23 fa_1_COUT_026:23 0.416538007
24 fa_1_COUT_026:24 0.833076013
25 fa_1_COUT_026:25 1.24961402
26 fa_1_COUT_026:26 0.833076013
27 fa_1_COUT_026:27 1.24961402
28 fa_1_COUT_026:28 1.24961402
29 fa_1_COUT_026:29 0.416538007
30 fa_1_COUT_026:30 0.416538007
31 fa_1_COUT_026:31 1.24961402
32 fa_1_COUT_026:32 0.416538007
33 fa_1_COUT_026:33 0.416538007
34 fa_1_COUT_026:34 0.833076013
35 fa_1_COUT_026:35 1.24961402
36 fa_1_COUT_026:36 1.24961402
37 fa_1_COUT_026:37 0.416538007
38 fa_1_COUT_026:38 0.416538007
39 fa_1_COUT_026:39 1.24961402
40 fa_1_COUT_026:40 0.416538007
41 fa_1_COUT_026:41 0.416538007
*RES
1 u0:COUT fa_1_COUT_026:1 0
2 fa_1_COUT_026:1 fa_1_COUT_026:2 715.379693
3 fa_1_COUT_026:2 fa_1_COUT_026:3 715.379693
4 fa_1_COUT_026:3 fa_1_COUT_026:4 715.379693
5 fa_1_COUT_026:4 fa_1_COUT_026:5 715.379693
6 fa_1_COUT_026:5 fa_1_COUT_026:6 715.379693
7 fa_1_COUT_026:6 fa_1_COUT_026:7 715.379693
8 fa_1_COUT_026:7 fa_1_COUT_026:8 715.379693
9 fa_1_COUT_026:8 fa_1_COUT_026:9 715.379693
10 fa_1_COUT_026:9 fa_1_COUT_026:10 715.379693
11 fa_1_COUT_026:10 fa_1_COUT_026:11 715.379693
12 fa_1_COUT_026:11 u1:A 0
13 fa_1_COUT_026:10 fa_1_COUT_026:12 715.379693
14 fa_1_COUT_026:12 u2:B 0
15 fa_1_COUT_026:9 fa_1_COUT_026:13 715.379693
16 fa_1_COUT_026:13 fa_1_COUT_026:14 715.379693
17 fa_1_COUT_026:14 u3:B 0
18 fa_1_COUT_026:13 fa_1_COUT_026:15 715.379693
19 fa_1_COUT_026:15 u4:B 0
20 fa_1_COUT_026:7 fa_1_COUT_026:16 715.379693
21 fa_1_COUT_026:16 fa_1_COUT_026:17 715.379693
22 fa_1_COUT_026:17 fa_1_COUT_026:18 715.379693
23 fa_1_COUT_026:18 fa_1_COUT_026:19 715.379693
24 fa_1_COUT_026:19 u5:A 0
25 fa_1_COUT_026:18 fa_1_COUT_026:20 715.379693
26 fa_1_COUT_026:20 u6:B 0
27 fa_1_COUT_026:17 fa_1_COUT_026:21 715.379693
28 fa_1_COUT_026:21 fa_1_COUT_026:22 715.379693
29 fa_1_COUT_026:22 u7:A 0
30 fa_1_COUT_026:21 fa_1_COUT_026:23 715.379693
31 fa_1_COUT_026:23 u8:B 0
32 fa_1_COUT_026:5 fa_1_COUT_026:24 715.379693
33 fa_1_COUT_026:24 fa_1_COUT_026:25 715.379693
34 fa_1_COUT_026:25 fa_1_COUT_026:26 715.379693
35 fa_1_COUT_026:26 fa_1_COUT_026:27 715.379693
36 fa_1_COUT_026:27 fa_1_COUT_026:28 715.379693
37 fa_1_COUT_026:28 fa_1_COUT_026:29 715.379693
38 fa_1_COUT_026:29 u9:A 0
39 fa_1_COUT_026:28 fa_1_COUT_026:30 715.379693
40 fa_1_COUT_026:30 u10:A 0
41 fa_1_COUT_026:27 fa_1_COUT_026:31 715.379693
42 fa_1_COUT_026:31 fa_1_COUT_026:32 715.379693
43 fa_1_COUT_026:32 u11:A 0
44 fa_1_COUT_026:31 fa_1_COUT_026:33 715.379693
45 fa_1_COUT_026:33 u12:B 0
46 fa_1_COUT_026:25 fa_1_COUT_026:34 715.379693
47 fa_1_COUT_026:34 fa_1_COUT_026:35 715.379693
48 fa_1_COUT_026:35 fa_1_COUT_026:36 715.379693
49 fa_1_COUT_026:36 fa_1_COUT_026:37 715.379693
50 fa_1_COUT_026:37 u13:A 0
51 fa_1_COUT_026:36 fa_1_COUT_026:38 715.379693
52 fa_1_COUT_026:38 u14:B 0
53 fa_1_COUT_026:35 fa_1_COUT_026:39 715.379693
54 fa_1_COUT_026:39 fa_1_COUT_026:40 715.379693
55 fa_1_COUT_026:40 u15:A 0
56 fa_1_COUT_026:39 fa_1_COUT_026:41 715.379693
57 fa_1_COUT_026:41 u16:B 0
*END
