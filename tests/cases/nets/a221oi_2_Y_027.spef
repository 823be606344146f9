// Written by abceff nets -seed 1
// Case net a221oi_2_Y_027: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_027"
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

*D_NET a221oi_2_Y_027 26.224887
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_027:1 0.43708145
2 a221oi_2_Y_027:2 0.8741629
3 a221oi_2_Y_027:3 0.8741629
4 a221oi_2_Y_027:4 0.8741629
5 a221oi_2_Y_027:5 0.8741629
6 a221oi_2_Y_027:6 1.16555053
7 a221oi_2_Y_027:7 0.728469083
8 a221oi_2_Y_027:8 0.728469083
9 a221oi_2_Y_027:9 1.09270362
10 a221oi_2_Y_027:10 0.728469083
11 a221oi_2_Y_027:11 0.728469083
12 a221oi_2_Y_027:12 0.910586354
13 a221oi_2_Y_027:13 0.546351812
14 a221oi_2_Y_027:14 0.273175906
15 a221oi_2_Y_027:15 0.546351812
16 a221oi_2_Y_027:16 0.273175906
17 a221oi_2_Y_027:17 0.728469083
18 a221oi_2_Y_027:18 0.728469083
19 a221oi_2_Y_027:19 0.910586354
20 a221oi_2_Y_027:20 0.546351812
21 a221oi_2_Y_027:21 0.273175906
22 a221oi_2_Y_027:22 0.546351812
23 a221oi_2_Y_027:23 0.273175906
24 a221oi_2_Y_027:24 0.728469083
25 a221oi_2_Y_027:25 0.728469083
26 a221oi_2_Y_027:26 1.09270362
27 a221oi_2_Y_027:27 0.728469083
28 a221oi_2_Y_027:28 0.728469083
29 a221oi_2_Y_027:29 0.910586354
30 a221oi_2_Y_027:30 0.546351812
31 a221oi_2_Y_027:31 0.273175906
32 a221oi_2_Y_027:32 0.546351812
33 a221oi_2_Y_027:33 0.273175906
34 a221oi_2_Y_027:34 0.728469083
35 a221oi_2_Y_027:35 0.728469083
36 a221oi_2_Y_027:36 0.910586354
37 a221oi_2_Y_027:37 0.546351812
38 a221oi_2_Y_027:38 0.273175906
39 a221oi_2_Y_027:39 0.546351812
40 a221oi_2_Y_027:40 0.273175906
*RES
1 u0:Y a221oi_2_Y_027:1 0
2 a221oi_2_Y_027:1 a221oi_2_Y_027:2 750.661856
3 a221oi_2_Y_027:2 a221oi_2_Y_027:3 750.661856
4 a221oi_2_Y_027:3 a221oi_2_Y_027:4 750.661856
5 a221oi_2_Y_027:4 a221oi_2_Y_027:5 750.661856
6 a221oi_2_Y_027:5 a221oi_2_Y_027:6 750.661856
7 a221oi_2_Y_027:6 a221oi_2_Y_027:7 625.551547
8 a221oi_2_Y_027:7 a221oi_2_Y_027:8 625.551547
9 a221oi_2_Y_027:8 a221oi_2_Y_027:9 625.551547
10 a221oi_2_Y_027:9 a221oi_2_Y_027:10 625.551547
11 a221oi_2_Y_027:10 a221oi_2_Y_027:11 625.551547
12 a221oi_2_Y_027:11 a221oi_2_Y_027:12 625.551547
13 a221oi_2_Y_027:12 a221oi_2_Y_027:13 469.16366
14 a221oi_2_Y_027:13 a221oi_2_Y_027:14 469.16366
15 a221oi_2_Y_027:14 u1:B 0
16 a221oi_2_Y_027:12 a221oi_2_Y_027:15 469.16366
17 a221oi_2_Y_027:15 a221oi_2_Y_027:16 469.16366
18 a221oi_2_Y_027:16 u2:A 0
19 a221oi_2_Y_027:9 a221oi_2_Y_027:17 625.551547
20 a221oi_2_Y_027:17 a221oi_2_Y_027:18 625.551547
21 a221oi_2_Y_027:18 a221oi_2_Y_027:19 625.551547
22 a221oi_2_Y_027:19 a221oi_2_Y_027:20 469.16366
23 a221oi_2_Y_027:20 a221oi_2_Y_027:21 469.16366
24 a221oi_2_Y_027:21 u3:A 0
25 a221oi_2_Y_027:19 a221oi_2_Y_027:22 469.16366
26 a221oi_2_Y_027:22 a221oi_2_Y_027:23 469.16366
27 a221oi_2_Y_027:23 u4:B 0
28 a221oi_2_Y_027:6 a221oi_2_Y_027:24 625.551547
29 a221oi_2_Y_027:24 a221oi_2_Y_027:25 625.551547
30 a221oi_2_Y_027:25 a221oi_2_Y_027:26 625.551547
31 a221oi_2_Y_027:26 a221oi_2_Y_027:27 625.551547
32 a221oi_2_Y_027:27 a221oi_2_Y_027:28 625.551547
33 a221oi_2_Y_027:28 a221oi_2_Y_027:29 625.551547
34 a221oi_2_Y_027:29 a221oi_2_Y_027:30 469.16366
35 a221oi_2_Y_027:30 a221oi_2_Y_027:31 469.16366
36 a221oi_2_Y_027:31 u5:B 0
37 a221oi_2_Y_027:29 a221oi_2_Y_027:32 469.16366
38 a221oi_2_Y_027:32 a221oi_2_Y_027:33 469.16366
39 a221oi_2_Y_027:33 u6:B 0
40 a221oi_2_Y_027:26 a221oi_2_Y_027:34 625.551547
41 a221oi_2_Y_027:34 a221oi_2_Y_027:35 625.551547
42 a221oi_2_Y_027:35 a221oi_2_Y_027:36 625.551547
43 a221oi_2_Y_027:36 a221oi_2_Y_027:37 469.16366
44 a221oi_2_Y_027:37 a221oi_2_Y_027:38 469.16366
45 a221oi_2_Y_027:38 u7:A 0
46 a221oi_2_Y_027:36 a221oi_2_Y_027:39 469.16366
47 a221oi_2_Y_027:39 a221oi_2_Y_027:40 469.16366
48 a221oi_2_Y_027:40 u8:B 0
*END
