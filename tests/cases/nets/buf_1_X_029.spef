// Written by abceff nets -seed 1
// Case net buf_1_X_029: buf_1 X driving a chain of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_029"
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

*D_NET buf_1_X_029 39.5069305
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:C I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_029:1 0.411530526
2 buf_1_X_029:2 0.823061053
3 buf_1_X_029:3 0.823061053
4 buf_1_X_029:4 0.823061053
5 buf_1_X_029:5 0.823061053
6 buf_1_X_029:6 0.823061053
7 buf_1_X_029:7 0.823061053
8 buf_1_X_029:8 0.823061053
9 buf_1_X_029:9 0.823061053
10 buf_1_X_029:10 0.823061053
11 buf_1_X_029:11 0.823061053
12 buf_1_X_029:12 0.823061053
13 buf_1_X_029:13 0.823061053
14 buf_1_X_029:14 0.823061053
15 buf_1_X_029:15 0.823061053
16 buf_1_X_029:16 0.823061053
17 buf_1_X_029:17 0.823061053
18 buf_1_X_029:18 0.823061053
19 buf_1_X_029:19 0.823061053
20 buf_1_X_029:20 0.823061053
21 buf_1_X_029:21 0.823061053
22 buf_1_X_029:22 0.823061053
23 buf_1_X_029:23 0.823061053
24 buf_1_X_029:24 0.823061053
25 buf_1_X_029:25 0.823061053
26 buf_1_X_029:26 0.823061053
27 buf_1_X_029:27 0.823061053
28 buf_1_X_029:28 0.823061053
29 buf_1_X_029:29 0.823061053
30 buf_1_X_029:30 0.823061053
31 buf_1_X_029:31 0.823061053
32 buf_1_X_029:32 0.823061053
33 buf_1_X_029:33 0.823061053
34 buf_1_X_029:34 0.823061053
35 buf_1_X_029:35 0.823061053
36 buf_1_X_029:36 0.823061053
37 buf_1_X_029:37 0.823061053
38 buf_1_X_029:38 0.823061053
39 buf_1_X_029:39 0.823061053
40 buf_1_X_029:40 0.823061053
41 buf_1_X_029:41 0.823061053
42 buf_1_X_029:42 0.823061053
43 buf_1_X_029:43 0.823061053
44 buf_1_X_029:44 0.823061053
45 buf_1_X_029:45 0.823061053
46 buf_1_X_029:46 0.823061053
47 buf_1_X_029:47 0.823061053
48 buf_1_X_029:48 0.823061053
49 buf_1_X_029:49 0.411530526
*RES
1 u0:X buf_1_X_029:1 0
2 buf_1_X_029:1 buf_1_X_029:2 706.779638
3 buf_1_X_029:2 buf_1_X_029:3 706.779638
4 buf_1_X_029:3 buf_1_X_029:4 706.779638
5 buf_1_X_029:4 buf_1_X_029:5 706.779638
6 buf_1_X_029:5 buf_1_X_029:6 706.779638
7 buf_1_X_029:6 buf_1_X_029:7 706.779638
8 buf_1_X_029:7 u1:B 0
9 buf_1_X_029:7 buf_1_X_029:8 706.779638
10 buf_1_X_029:8 buf_1_X_029:9 706.779638
11 buf_1_X_029:9 buf_1_X_029:10 706.779638
12 buf_1_X_029:10 buf_1_X_029:11 706.779638
13 buf_1_X_029:11 buf_1_X_029:12 706.779638
14 buf_1_X_029:12 buf_1_X_029:13 706.779638
15 buf_1_X_029:13 u2:B 0
16 buf_1_X_029:13 buf_1_X_029:14 706.779638
17 buf_1_X_029:14 buf_1_X_029:15 706.779638
18 buf_1_X_029:15 buf_1_X_029:16 706.779638
19 buf_1_X_029:16 buf_1_X_029:17 706.779638
20 buf_1_X_029:17 buf_1_X_029:18 706.779638
21 buf_1_X_029:18 buf_1_X_029:19 706.779638
22 buf_1_X_029:19 u3:C 0
23 buf_1_X_029:19 buf_1_X_029:20 706.779638
24 buf_1_X_029:20 buf_1_X_029:21 706.779638
25 buf_1_X_029:21 buf_1_X_029:22 706.779638
26 buf_1_X_029:22 buf_1_X_029:23 706.779638
27 buf_1_X_029:23 buf_1_X_029:24 706.779638
28 buf_1_X_029:24 buf_1_X_029:25 706.779638
29 buf_1_X_029:25 u4:B 0
30 buf_1_X_029:25 buf_1_X_029:26 706.779638
31 buf_1_X_029:26 buf_1_X_029:27 706.779638
32 buf_1_X_029:27 buf_1_X_029:28 706.779638
33 buf_1_X_029:28 buf_1_X_029:29 706.779638
34 buf_1_X_029:29 buf_1_X_029:30 706.779638
35 buf_1_X_029:30 buf_1_X_029:31 706.779638
36 buf_1_X_029:31 u5:A 0
37 buf_1_X_029:31 buf_1_X_029:32 706.779638
38 buf_1_X_029:32 buf_1_X_029:33 706.779638
39 buf_1_X_029:33 buf_1_X_029:34 706.779638
40 buf_1_X_029:34 buf_1_X_029:35 706.779638
41 buf_1_X_029:35 buf_1_X_029:36 706.779638
42 buf_1_X_029:36 buf_1_X_029:37 706.779638
43 buf_1_X_029:37 u6:A 0
44 buf_1_X_029:37 buf_1_X_029:38 706.779638
45 buf_1_X_029:38 buf_1_X_029:39 706.779638
46 buf_1_X_029:39 buf_1_X_029:40 706.779638
47 buf_1_X_029:40 buf_1_X_029:41 706.779638
48 buf_1_X_029:41 buf_1_X_029:42 706.779638
49 buf_1_X_029:42 buf_1_X_029:43 706.779638
50 buf_1_X_029:43 u7:A 0
51 buf_1_X_029:43 buf_1_X_029:44 706.779638
52 buf_1_X_029:44 buf_1_X_029:45 706.779638
53 buf_1_X_029:45 buf_1_X_029:46 706.779638
54 buf_1_X_029:46 buf_1_X_029:47 706.779638
55 buf_1_X_029:47 buf_1_X_029:48 706.779638
56 buf_1_X_029:48 buf_1_X_029:49 706.779638
57 buf_1_X_029:49 u8:A 0
*END
