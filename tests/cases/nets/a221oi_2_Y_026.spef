// Written by abceff nets -seed 1
// Case net a221oi_2_Y_026: a221oi_2 Y driving a htree of fanout 8 in li1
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

*D_NET a221oi_2_Y_026 24.8143996
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_026:1 0.413573327
2 a221oi_2_Y_026:2 0.827146655
3 a221oi_2_Y_026:3 0.827146655
4 a221oi_2_Y_026:4 0.827146655
5 a221oi_2_Y_026:5 0.827146655
6 a221oi_2_Y_026:6 1.10286221
7 a221oi_2_Y_026:7 0.689288879
8 a221oi_2_Y_026:8 0.689288879
9 a221oi_2_Y_026:9 1.03393332
10 a221oi_2_Y_026:10 0.689288879
11 a221oi_2_Y_026:11 0.689288879
12 a221oi_2_Y_026:12 0.861611099
13 a221oi_2_Y_026:13 0.516966659
14 a221oi_2_Y_026:14 0.25848333
15 a221oi_2_Y_026:15 0.516966659
16 a221oi_2_Y_026:16 0.25848333
17 a221oi_2_Y_026:17 0.689288879
18 a221oi_2_Y_026:18 0.689288879
19 a221oi_2_Y_026:19 0.861611099
20 a221oi_2_Y_026:20 0.516966659
21 a221oi_2_Y_026:21 0.25848333
22 a221oi_2_Y_026:22 0.516966659
23 a221oi_2_Y_026:23 0.25848333
24 a221oi_2_Y_026:24 0.689288879
25 a221oi_2_Y_026:25 0.689288879
26 a221oi_2_Y_026:26 1.03393332
27 a221oi_2_Y_026:27 0.689288879
28 a221oi_2_Y_026:28 0.689288879
29 a221oi_2_Y_026:29 0.861611099
30 a221oi_2_Y_026:30 0.516966659
31 a221oi_2_Y_026:31 0.25848333
32 a221oi_2_Y_026:32 0.516966659
33 a221oi_2_Y_026:33 0.25848333
34 a221oi_2_Y_026:34 0.689288879
35 a221oi_2_Y_026:35 0.689288879
36 a221oi_2_Y_026:36 0.861611099
37 a221oi_2_Y_026:37 0.516966659
38 a221oi_2_Y_026:38 0.25848333
39 a221oi_2_Y_026:39 0.516966659
40 a221oi_2_Y_026:40 0.25848333
*RES
1 u0:Y a221oi_2_Y_026:1 0
2 a221oi_2_Y_026:1 a221oi_2_Y_026:2 710.288029
3 a221oi_2_Y_026:2 a221oi_2_Y_026:3 710.288029
4 a221oi_2_Y_026:3 a221oi_2_Y_026:4 710.288029
5 a221oi_2_Y_026:4 a221oi_2_Y_026:5 710.288029
6 a221oi_2_Y_026:5 a221oi_2_Y_026:6 710.288029
7 a221oi_2_Y_026:6 a221oi_2_Y_026:7 591.906691
8 a221oi_2_Y_026:7 a221oi_2_Y_026:8 591.906691
9 a221oi_2_Y_026:8 a221oi_2_Y_026:9 591.906691
10 a221oi_2_Y_026:9 a221oi_2_Y_026:10 591.906691
11 a221oi_2_Y_026:10 a221oi_2_Y_026:11 591.906691
12 a221oi_2_Y_026:11 a221oi_2_Y_026:12 591.906691
13 a221oi_2_Y_026:12 a221oi_2_Y_026:13 443.930018
14 a221oi_2_Y_026:13 a221oi_2_Y_026:14 443.930018
15 a221oi_2_Y_026:14 u1:A 0
16 a221oi_2_Y_026:12 a221oi_2_Y_026:15 443.930018
17 a221oi_2_Y_026:15 a221oi_2_Y_026:16 443.930018
18 a221oi_2_Y_026:16 u2:A 0
19 a221oi_2_Y_026:9 a221oi_2_Y_026:17 591.906691
20 a221oi_2_Y_026:17 a221oi_2_Y_026:18 591.906691
21 a221oi_2_Y_026:18 a221oi_2_Y_026:19 591.906691
22 a221oi_2_Y_026:19 a221oi_2_Y_026:20 443.930018
23 a221oi_2_Y_026:20 a221oi_2_Y_026:21 443.930018
24 a221oi_2_Y_026:21 u3:A 0
25 a221oi_2_Y_026:19 a221oi_2_Y_026:22 443.930018
26 a221oi_2_Y_026:22 a221oi_2_Y_026:23 443.930018
27 a221oi_2_Y_026:23 u4:A 0
28 a221oi_2_Y_026:6 a221oi_2_Y_026:24 591.906691
29 a221oi_2_Y_026:24 a221oi_2_Y_026:25 591.906691
30 a221oi_2_Y_026:25 a221oi_2_Y_026:26 591.906691
31 a221oi_2_Y_026:26 a221oi_2_Y_026:27 591.906691
32 a221oi_2_Y_026:27 a221oi_2_Y_026:28 591.906691
33 a221oi_2_Y_026:28 a221oi_2_Y_026:29 591.906691
34 a221oi_2_Y_026:29 a221oi_2_Y_026:30 443.930018
35 a221oi_2_Y_026:30 a221oi_2_Y_026:31 443.930018
36 a221oi_2_Y_026:31 u5:B 0
37 a221oi_2_Y_026:29 a221oi_2_Y_026:32 443.930018
38 a221oi_2_Y_026:32 a221oi_2_Y_026:33 443.930018
39 a221oi_2_Y_026:33 u6:A 0
40 a221oi_2_Y_026:26 a221oi_2_Y_026:34 591.906691
41 a221oi_2_Y_026:34 a221oi_2_Y_026:35 591.906691
42 a221oi_2_Y_026:35 a221oi_2_Y_026:36 591.906691
43 a221oi_2_Y_026:36 a221oi_2_Y_026:37 443.930018
44 a221oi_2_Y_026:37 a221oi_2_Y_026:38 443.930018
45 a221oi_2_Y_026:38 u7:A 0
46 a221oi_2_Y_026:36 a221oi_2_Y_026:39 443.930018
47 a221oi_2_Y_026:39 a221oi_2_Y_026:40 443.930018
48 a221oi_2_Y_026:40 u8:A 0
*END
