// Written by abceff nets -seed 1
// Case net a221oi_2_Y_026: a221oi_2 Y driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_026"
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

*D_NET a221oi_2_Y_026 34.1622317
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_026:1 0.427027897
2 a221oi_2_Y_026:2 0.854055794
3 a221oi_2_Y_026:3 0.854055794
4 a221oi_2_Y_026:4 0.854055794
5 a221oi_2_Y_026:5 0.854055794
6 a221oi_2_Y_026:6 0.854055794
7 a221oi_2_Y_026:7 0.854055794
8 a221oi_2_Y_026:8 0.854055794
9 a221oi_2_Y_026:9 0.854055794
10 a221oi_2_Y_026:10 0.854055794
11 a221oi_2_Y_026:11 0.854055794
12 a221oi_2_Y_026:12 0.854055794
13 a221oi_2_Y_026:13 0.854055794
14 a221oi_2_Y_026:14 0.854055794
15 a221oi_2_Y_026:15 0.854055794
16 a221oi_2_Y_026:16 0.854055794
17 a221oi_2_Y_026:17 0.854055794
18 a221oi_2_Y_026:18 0.854055794
19 a221oi_2_Y_026:19 0.854055794
20 a221oi_2_Y_026:20 0.854055794
21 a221oi_2_Y_026:21 0.854055794
22 a221oi_2_Y_026:22 0.854055794
23 a221oi_2_Y_026:23 0.854055794
24 a221oi_2_Y_026:24 0.854055794
25 a221oi_2_Y_026:25 0.854055794
26 a221oi_2_Y_026:26 0.854055794
27 a221oi_2_Y_026:27 0.854055794
28 a221oi_2_Y_026:28 0.854055794
29 a221oi_2_Y_026:29 0.854055794
30 a221oi_2_Y_026:30 0.854055794
31 a221oi_2_Y_026:31 0.854055794
32 a221oi_2_Y_026:32 0.854055794
33 a221oi_2_Y_026:33 0.854055794
34 a221oi_2_Y_026:34 0.854055794
35 a221oi_2_Y_026:35 0.854055794
36 a221oi_2_Y_026:36 0.854055794
37 a221oi_2_Y_026:37 0.854055794
38 a221oi_2_Y_026:38 0.854055794
39 a221oi_2_Y_026:39 0.854055794
40 a221oi_2_Y_026:40 0.854055794
41 a221oi_2_Y_026:41 0.427027897
*RES
1 u0:Y a221oi_2_Y_026:1 0
2 a221oi_2_Y_026:1 a221oi_2_Y_026:2 733.395466
3 a221oi_2_Y_026:2 a221oi_2_Y_026:3 733.395466
4 a221oi_2_Y_026:3 a221oi_2_Y_026:4 733.395466
5 a221oi_2_Y_026:4 a221oi_2_Y_026:5 733.395466
6 a221oi_2_Y_026:5 a221oi_2_Y_026:6 733.395466
7 a221oi_2_Y_026:6 u1:A 0
8 a221oi_2_Y_026:6 a221oi_2_Y_026:7 733.395466
9 a221oi_2_Y_026:7 a221oi_2_Y_026:8 733.395466
10 a221oi_2_Y_026:8 a221oi_2_Y_026:9 733.395466
11 a221oi_2_Y_026:9 a221oi_2_Y_026:10 733.395466
12 a221oi_2_Y_026:10 a221oi_2_Y_026:11 733.395466
13 a221oi_2_Y_026:11 u2:C 0
14 a221oi_2_Y_026:11 a221oi_2_Y_026:12 733.395466
15 a221oi_2_Y_026:12 a221oi_2_Y_026:13 733.395466
16 a221oi_2_Y_026:13 a221oi_2_Y_026:14 733.395466
17 a221oi_2_Y_026:14 a221oi_2_Y_026:15 733.395466
18 a221oi_2_Y_026:15 a221oi_2_Y_026:16 733.395466
19 a221oi_2_Y_026:16 u3:B 0
20 a221oi_2_Y_026:16 a221oi_2_Y_026:17 733.395466
21 a221oi_2_Y_026:17 a221oi_2_Y_026:18 733.395466
22 a221oi_2_Y_026:18 a221oi_2_Y_026:19 733.395466
23 a221oi_2_Y_026:19 a221oi_2_Y_026:20 733.395466
24 a221oi_2_Y_026:20 a221oi_2_Y_026:21 733.395466
25 a221oi_2_Y_026:21 u4:A 0
26 a221oi_2_Y_026:21 a221oi_2_Y_026:22 733.395466
27 a221oi_2_Y_026:22 a221oi_2_Y_026:23 733.395466
28 a221oi_2_Y_026:23 a221oi_2_Y_026:24 733.395466
29 a221oi_2_Y_026:24 a221oi_2_Y_026:25 733.395466
30 a221oi_2_Y_026:25 a221oi_2_Y_026:26 733.395466
31 a221oi_2_Y_026:26 u5:A 0
32 a221oi_2_Y_026:26 a221oi_2_Y_026:27 733.395466
33 a221oi_2_Y_026:27 a221oi_2_Y_026:28 733.395466
34 a221oi_2_Y_026:28 a221oi_2_Y_026:29 733.395466
35 a221oi_2_Y_026:29 a221oi_2_Y_026:30 733.395466
36 a221oi_2_Y_026:30 a221oi_2_Y_026:31 733.395466
37 a221oi_2_Y_026:31 u6:A 0
38 a221oi_2_Y_026:31 a221oi_2_Y_026:32 733.395466
39 a221oi_2_Y_026:32 a221oi_2_Y_026:33 733.395466
40 a221oi_2_Y_026:33 a221oi_2_Y_026:34 733.395466
41 a221oi_2_Y_026:34 a221oi_2_Y_026:35 733.395466
42 a221oi_2_Y_026:35 a221oi_2_Y_026:36 733.395466
43 a221oi_2_Y_026:36 u7:B 0
44 a221oi_2_Y_026:36 a221oi_2_Y_026:37 733.395466
45 a221oi_2_Y_026:37 a221oi_2_Y_026:38 733.395466
46 a221oi_2_Y_026:38 a221oi_2_Y_026:39 733.395466
47 a221oi_2_Y_026:39 a221oi_2_Y_026:40 733.395466
48 a221oi_2_Y_026:40 a221oi_2_Y_026:41 733.395466
49 a221oi_2_Y_026:41 u8:A 0
*END
