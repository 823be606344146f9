// Written by abceff nets -seed 1
// Case net a221oi_2_Y_018: a221oi_2 Y driving a star of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_018"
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

*D_NET a221oi_2_Y_018 30.8122714
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand3_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_018:1 5.13537856
2 a221oi_2_Y_018:2 0.64192232
3 a221oi_2_Y_018:3 0.64192232
4 a221oi_2_Y_018:4 0.32096116
5 a221oi_2_Y_018:5 0.64192232
6 a221oi_2_Y_018:6 0.64192232
7 a221oi_2_Y_018:7 0.32096116
8 a221oi_2_Y_018:8 0.64192232
9 a221oi_2_Y_018:9 0.64192232
10 a221oi_2_Y_018:10 0.32096116
11 a221oi_2_Y_018:11 0.64192232
12 a221oi_2_Y_018:12 0.64192232
13 a221oi_2_Y_018:13 0.32096116
14 a221oi_2_Y_018:14 0.64192232
15 a221oi_2_Y_018:15 0.64192232
16 a221oi_2_Y_018:16 0.32096116
17 a221oi_2_Y_018:17 0.64192232
18 a221oi_2_Y_018:18 0.64192232
19 a221oi_2_Y_018:19 0.32096116
20 a221oi_2_Y_018:20 0.64192232
21 a221oi_2_Y_018:21 0.64192232
22 a221oi_2_Y_018:22 0.32096116
23 a221oi_2_Y_018:23 0.64192232
24 a221oi_2_Y_018:24 0.64192232
25 a221oi_2_Y_018:25 0.32096116
26 a221oi_2_Y_018:26 0.64192232
27 a221oi_2_Y_018:27 0.64192232
28 a221oi_2_Y_018:28 0.32096116
29 a221oi_2_Y_018:29 0.64192232
30 a221oi_2_Y_018:30 0.64192232
31 a221oi_2_Y_018:31 0.32096116
32 a221oi_2_Y_018:32 0.64192232
33 a221oi_2_Y_018:33 0.64192232
34 a221oi_2_Y_018:34 0.32096116
35 a221oi_2_Y_018:35 0.64192232
36 a221oi_2_Y_018:36 0.64192232
37 a221oi_2_Y_018:37 0.32096116
38 a221oi_2_Y_018:38 0.64192232
39 a221oi_2_Y_018:39 0.64192232
40 a221oi_2_Y_018:40 0.32096116
41 a221oi_2_Y_018:41 0.64192232
42 a221oi_2_Y_018:42 0.64192232
43 a221oi_2_Y_018:43 0.32096116
44 a221oi_2_Y_018:44 0.64192232
45 a221oi_2_Y_018:45 0.64192232
46 a221oi_2_Y_018:46 0.32096116
47 a221oi_2_Y_018:47 0.64192232
48 a221oi_2_Y_018:48 0.64192232
49 a221oi_2_Y_018:49 0.32096116
*RES
1 u0:Y a221oi_2_Y_018:1 0
2 a221oi_2_Y_018:1 a221oi_2_Y_018:2 6.76333256
3 a221oi_2_Y_018:2 a221oi_2_Y_018:3 6.76333256
4 a221oi_2_Y_018:3 a221oi_2_Y_018:4 6.76333256
5 a221oi_2_Y_018:4 u1:B 0
6 a221oi_2_Y_018:1 a221oi_2_Y_018:5 6.76333256
7 a221oi_2_Y_018:5 a221oi_2_Y_018:6 6.76333256
8 a221oi_2_Y_018:6 a221oi_2_Y_018:7 6.76333256
9 a221oi_2_Y_018:7 u2:B 0
10 a221oi_2_Y_018:1 a221oi_2_Y_018:8 6.76333256
11 a221oi_2_Y_018:8 a221oi_2_Y_018:9 6.76333256
12 a221oi_2_Y_018:9 a221oi_2_Y_018:10 6.76333256
13 a221oi_2_Y_018:10 u3:A 0
14 a221oi_2_Y_018:1 a221oi_2_Y_018:11 6.76333256
15 a221oi_2_Y_018:11 a221oi_2_Y_018:12 6.76333256
16 a221oi_2_Y_018:12 a221oi_2_Y_018:13 6.76333256
17 a221oi_2_Y_018:13 u4:B 0
18 a221oi_2_Y_018:1 a221oi_2_Y_018:14 6.76333256
19 a221oi_2_Y_018:14 a221oi_2_Y_018:15 6.76333256
20 a221oi_2_Y_018:15 a221oi_2_Y_018:16 6.76333256
21 a221oi_2_Y_018:16 u5:A 0
22 a221oi_2_Y_018:1 a221oi_2_Y_018:17 6.76333256
23 a221oi_2_Y_018:17 a221oi_2_Y_018:18 6.76333256
24 a221oi_2_Y_018:18 a221oi_2_Y_018:19 6.76333256
25 a221oi_2_Y_018:19 u6:B 0
26 a221oi_2_Y_018:1 a221oi_2_Y_018:20 6.76333256
27 a221oi_2_Y_018:20 a221oi_2_Y_018:21 6.76333256
28 a221oi_2_Y_018:21 a221oi_2_Y_018:22 6.76333256
29 a221oi_2_Y_018:22 u7:B 0
30 a221oi_2_Y_018:1 a221oi_2_Y_018:23 6.76333256
31 a221oi_2_Y_018:23 a221oi_2_Y_018:24 6.76333256
32 a221oi_2_Y_018:24 a221oi_2_Y_018:25 6.76333256
33 a221oi_2_Y_018:25 u8:A 0
34 a221oi_2_Y_018:1 a221oi_2_Y_018:26 6.76333256
35 a221oi_2_Y_018:26 a221oi_2_Y_018:27 6.76333256
36 a221oi_2_Y_018:27 a221oi_2_Y_018:28 6.76333256
37 a221oi_2_Y_018:28 u9:A 0
38 a221oi_2_Y_018:1 a221oi_2_Y_018:29 6.76333256
39 a221oi_2_Y_018:29 a221oi_2_Y_018:30 6.76333256
40 a221oi_2_Y_018:30 a221oi_2_Y_018:31 6.76333256
41 a221oi_2_Y_018:31 u10:B 0
42 a221oi_2_Y_018:1 a221oi_2_Y_018:32 6.76333256
43 a221oi_2_Y_018:32 a221oi_2_Y_018:33 6.76333256
44 a221oi_2_Y_018:33 a221oi_2_Y_018:34 6.76333256
45 a221oi_2_Y_018:34 u11:A 0
46 a221oi_2_Y_018:1 a221oi_2_Y_018:35 6.76333256
47 a221oi_2_Y_018:35 a221oi_2_Y_018:36 6.76333256
48 a221oi_2_Y_018:36 a221oi_2_Y_018:37 6.76333256
49 a221oi_2_Y_018:37 u12:A 0
50 a221oi_2_Y_018:1 a221oi_2_Y_018:38 6.76333256
51 a221oi_2_Y_018:38 a221oi_2_Y_018:39 6.76333256
52 a221oi_2_Y_018:39 a221oi_2_Y_018:40 6.76333256
53 a221oi_2_Y_018:40 u13:A 0
54 a221oi_2_Y_018:1 a221oi_2_Y_018:41 6.76333256
55 a221oi_2_Y_018:41 a221oi_2_Y_018:42 6.76333256
56 a221oi_2_Y_018:42 a221oi_2_Y_018:43 6.76333256
57 a221oi_2_Y_018:43 u14:B 0
58 a221oi_2_Y_018:1 a221oi_2_Y_018:44 6.76333256
59 a221oi_2_Y_018:44 a221oi_2_Y_018:45 6.76333256
60 a221oi_2_Y_018:45 a221oi_2_Y_018:46 6.76333256
61 a221oi_2_Y_018:46 u15:A 0
62 a221oi_2_Y_018:1 a221oi_2_Y_018:47 6.76333256
63 a221oi_2_Y_018:47 a221oi_2_Y_018:48 6.76333256
64 a221oi_2_Y_018:48 a221oi_2_Y_018:49 6.76333256
65 a221oi_2_Y_018:49 u16:A 0
*END
