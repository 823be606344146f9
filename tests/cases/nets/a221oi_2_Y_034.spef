// Written by abceff nets -seed 1
// Case net a221oi_2_Y_034: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_034"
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

*D_NET a221oi_2_Y_034 33.2051812
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand3_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_034:1 0.395299776
2 a221oi_2_Y_034:2 0.790599553
3 a221oi_2_Y_034:3 0.790599553
4 a221oi_2_Y_034:4 0.790599553
5 a221oi_2_Y_034:5 0.790599553
6 a221oi_2_Y_034:6 0.790599553
7 a221oi_2_Y_034:7 0.790599553
8 a221oi_2_Y_034:8 1.08707439
9 a221oi_2_Y_034:9 0.691774609
10 a221oi_2_Y_034:10 0.691774609
11 a221oi_2_Y_034:11 0.691774609
12 a221oi_2_Y_034:12 1.03766191
13 a221oi_2_Y_034:13 0.691774609
14 a221oi_2_Y_034:14 0.691774609
15 a221oi_2_Y_034:15 0.691774609
16 a221oi_2_Y_034:16 1.03766191
17 a221oi_2_Y_034:17 0.691774609
18 a221oi_2_Y_034:18 0.345887304
19 a221oi_2_Y_034:19 0.691774609
20 a221oi_2_Y_034:20 0.345887304
21 a221oi_2_Y_034:21 0.691774609
22 a221oi_2_Y_034:22 0.691774609
23 a221oi_2_Y_034:23 0.691774609
24 a221oi_2_Y_034:24 1.03766191
25 a221oi_2_Y_034:25 0.691774609
26 a221oi_2_Y_034:26 0.345887304
27 a221oi_2_Y_034:27 0.691774609
28 a221oi_2_Y_034:28 0.345887304
29 a221oi_2_Y_034:29 0.691774609
30 a221oi_2_Y_034:30 0.691774609
31 a221oi_2_Y_034:31 0.691774609
32 a221oi_2_Y_034:32 1.03766191
33 a221oi_2_Y_034:33 0.691774609
34 a221oi_2_Y_034:34 0.691774609
35 a221oi_2_Y_034:35 0.691774609
36 a221oi_2_Y_034:36 1.03766191
37 a221oi_2_Y_034:37 0.691774609
38 a221oi_2_Y_034:38 0.345887304
39 a221oi_2_Y_034:39 0.691774609
40 a221oi_2_Y_034:40 0.345887304
41 a221oi_2_Y_034:41 0.691774609
42 a221oi_2_Y_034:42 0.691774609
43 a221oi_2_Y_034:43 0.691774609
44 a221oi_2_Y_034:44 1.03766191
45 a221oi_2_Y_034:45 0.691774609
46 a221oi_2_Y_034:46 0.345887304
47 a221oi_2_Y_034:47 0.691774609
48 a221oi_2_Y_034:48 0.345887304
*RES
1 u0:Y a221oi_2_Y_034:1 0
2 a221oi_2_Y_034:1 a221oi_2_Y_034:2 678.904273
3 a221oi_2_Y_034:2 a221oi_2_Y_034:3 678.904273
4 a221oi_2_Y_034:3 a221oi_2_Y_034:4 678.904273
5 a221oi_2_Y_034:4 a221oi_2_Y_034:5 678.904273
6 a221oi_2_Y_034:5 a221oi_2_Y_034:6 678.904273
7 a221oi_2_Y_034:6 a221oi_2_Y_034:7 678.904273
8 a221oi_2_Y_034:7 a221oi_2_Y_034:8 678.904273
9 a221oi_2_Y_034:8 a221oi_2_Y_034:9 594.041239
10 a221oi_2_Y_034:9 a221oi_2_Y_034:10 594.041239
11 a221oi_2_Y_034:10 a221oi_2_Y_034:11 594.041239
12 a221oi_2_Y_034:11 a221oi_2_Y_034:12 594.041239
13 a221oi_2_Y_034:12 a221oi_2_Y_034:13 594.041239
14 a221oi_2_Y_034:13 a221oi_2_Y_034:14 594.041239
15 a221oi_2_Y_034:14 a221oi_2_Y_034:15 594.041239
16 a221oi_2_Y_034:15 a221oi_2_Y_034:16 594.041239
17 a221oi_2_Y_034:16 a221oi_2_Y_034:17 594.041239
18 a221oi_2_Y_034:17 a221oi_2_Y_034:18 594.041239
19 a221oi_2_Y_034:18 u1:B 0
20 a221oi_2_Y_034:16 a221oi_2_Y_034:19 594.041239
21 a221oi_2_Y_034:19 a221oi_2_Y_034:20 594.041239
22 a221oi_2_Y_034:20 u2:B 0
23 a221oi_2_Y_034:12 a221oi_2_Y_034:21 594.041239
24 a221oi_2_Y_034:21 a221oi_2_Y_034:22 594.041239
25 a221oi_2_Y_034:22 a221oi_2_Y_034:23 594.041239
26 a221oi_2_Y_034:23 a221oi_2_Y_034:24 594.041239
27 a221oi_2_Y_034:24 a221oi_2_Y_034:25 594.041239
28 a221oi_2_Y_034:25 a221oi_2_Y_034:26 594.041239
29 a221oi_2_Y_034:26 u3:B 0
30 a221oi_2_Y_034:24 a221oi_2_Y_034:27 594.041239
31 a221oi_2_Y_034:27 a221oi_2_Y_034:28 594.041239
32 a221oi_2_Y_034:28 u4:A 0
33 a221oi_2_Y_034:8 a221oi_2_Y_034:29 594.041239
34 a221oi_2_Y_034:29 a221oi_2_Y_034:30 594.041239
35 a221oi_2_Y_034:30 a221oi_2_Y_034:31 594.041239
36 a221oi_2_Y_034:31 a221oi_2_Y_034:32 594.041239
37 a221oi_2_Y_034:32 a221oi_2_Y_034:33 594.041239
38 a221oi_2_Y_034:33 a221oi_2_Y_034:34 594.041239
39 a221oi_2_Y_034:34 a221oi_2_Y_034:35 594.041239
40 a221oi_2_Y_034:35 a221oi_2_Y_034:36 594.041239
41 a221oi_2_Y_034:36 a221oi_2_Y_034:37 594.041239
42 a221oi_2_Y_034:37 a221oi_2_Y_034:38 594.041239
43 a221oi_2_Y_034:38 u5:B 0
44 a221oi_2_Y_034:36 a221oi_2_Y_034:39 594.041239
45 a221oi_2_Y_034:39 a221oi_2_Y_034:40 594.041239
46 a221oi_2_Y_034:40 u6:A 0
47 a221oi_2_Y_034:32 a221oi_2_Y_034:41 594.041239
48 a221oi_2_Y_034:41 a221oi_2_Y_034:42 594.041239
49 a221oi_2_Y_034:42 a221oi_2_Y_034:43 594.041239
50 a221oi_2_Y_034:43 a221oi_2_Y_034:44 594.041239
51 a221oi_2_Y_034:44 a221oi_2_Y_034:45 594.041239
52 a221oi_2_Y_034:45 a221oi_2_Y_034:46 594.041239
53 a221oi_2_Y_034:46 u7:A 0
54 a221oi_2_Y_034:44 a221oi_2_Y_034:47 594.041239
55 a221oi_2_Y_034:47 a221oi_2_Y_034:48 594.041239
56 a221oi_2_Y_034:48 u8:B 0
*END
