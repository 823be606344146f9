// Written by abceff nets -seed 1
// Case net a221oi_2_Y_034: a221oi_2 Y driving a comb of fanout 8 in li1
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

*D_NET a221oi_2_Y_034 25.3216691
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_034:1 0.263767386
2 a221oi_2_Y_034:2 0.527534773
3 a221oi_2_Y_034:3 0.879224621
4 a221oi_2_Y_034:4 0.703379697
5 a221oi_2_Y_034:5 0.703379697
6 a221oi_2_Y_034:6 0.351689849
7 a221oi_2_Y_034:7 0.527534773
8 a221oi_2_Y_034:8 0.879224621
9 a221oi_2_Y_034:9 0.703379697
10 a221oi_2_Y_034:10 0.703379697
11 a221oi_2_Y_034:11 0.351689849
12 a221oi_2_Y_034:12 0.527534773
13 a221oi_2_Y_034:13 0.879224621
14 a221oi_2_Y_034:14 0.703379697
15 a221oi_2_Y_034:15 0.703379697
16 a221oi_2_Y_034:16 0.351689849
17 a221oi_2_Y_034:17 0.527534773
18 a221oi_2_Y_034:18 0.879224621
19 a221oi_2_Y_034:19 0.703379697
20 a221oi_2_Y_034:20 0.703379697
21 a221oi_2_Y_034:21 0.351689849
22 a221oi_2_Y_034:22 0.527534773
23 a221oi_2_Y_034:23 0.879224621
24 a221oi_2_Y_034:24 0.703379697
25 a221oi_2_Y_034:25 0.703379697
26 a221oi_2_Y_034:26 0.351689849
27 a221oi_2_Y_034:27 0.527534773
28 a221oi_2_Y_034:28 0.879224621
29 a221oi_2_Y_034:29 0.703379697
30 a221oi_2_Y_034:30 0.703379697
31 a221oi_2_Y_034:31 0.351689849
32 a221oi_2_Y_034:32 0.527534773
33 a221oi_2_Y_034:33 0.879224621
34 a221oi_2_Y_034:34 0.703379697
35 a221oi_2_Y_034:35 0.703379697
36 a221oi_2_Y_034:36 0.351689849
37 a221oi_2_Y_034:37 0.527534773
38 a221oi_2_Y_034:38 0.615457235
39 a221oi_2_Y_034:39 0.703379697
40 a221oi_2_Y_034:40 0.703379697
41 a221oi_2_Y_034:41 0.351689849
*RES
1 u0:Y a221oi_2_Y_034:1 0
2 a221oi_2_Y_034:1 a221oi_2_Y_034:2 453.005077
3 a221oi_2_Y_034:2 a221oi_2_Y_034:3 453.005077
4 a221oi_2_Y_034:3 a221oi_2_Y_034:4 604.00677
5 a221oi_2_Y_034:4 a221oi_2_Y_034:5 604.00677
6 a221oi_2_Y_034:5 a221oi_2_Y_034:6 604.00677
7 a221oi_2_Y_034:6 u1:B 0
8 a221oi_2_Y_034:3 a221oi_2_Y_034:7 453.005077
9 a221oi_2_Y_034:7 a221oi_2_Y_034:8 453.005077
10 a221oi_2_Y_034:8 a221oi_2_Y_034:9 604.00677
11 a221oi_2_Y_034:9 a221oi_2_Y_034:10 604.00677
12 a221oi_2_Y_034:10 a221oi_2_Y_034:11 604.00677
13 a221oi_2_Y_034:11 u2:B 0
14 a221oi_2_Y_034:8 a221oi_2_Y_034:12 453.005077
15 a221oi_2_Y_034:12 a221oi_2_Y_034:13 453.005077
16 a221oi_2_Y_034:13 a221oi_2_Y_034:14 604.00677
17 a221oi_2_Y_034:14 a221oi_2_Y_034:15 604.00677
18 a221oi_2_Y_034:15 a221oi_2_Y_034:16 604.00677
19 a221oi_2_Y_034:16 u3:A 0
20 a221oi_2_Y_034:13 a221oi_2_Y_034:17 453.005077
21 a221oi_2_Y_034:17 a221oi_2_Y_034:18 453.005077
22 a221oi_2_Y_034:18 a221oi_2_Y_034:19 604.00677
23 a221oi_2_Y_034:19 a221oi_2_Y_034:20 604.00677
24 a221oi_2_Y_034:20 a221oi_2_Y_034:21 604.00677
25 a221oi_2_Y_034:21 u4:A 0
26 a221oi_2_Y_034:18 a221oi_2_Y_034:22 453.005077
27 a221oi_2_Y_034:22 a221oi_2_Y_034:23 453.005077
28 a221oi_2_Y_034:23 a221oi_2_Y_034:24 604.00677
29 a221oi_2_Y_034:24 a221oi_2_Y_034:25 604.00677
30 a221oi_2_Y_034:25 a221oi_2_Y_034:26 604.00677
31 a221oi_2_Y_034:26 u5:A 0
32 a221oi_2_Y_034:23 a221oi_2_Y_034:27 453.005077
33 a221oi_2_Y_034:27 a221oi_2_Y_034:28 453.005077
34 a221oi_2_Y_034:28 a221oi_2_Y_034:29 604.00677
35 a221oi_2_Y_034:29 a221oi_2_Y_034:30 604.00677
36 a221oi_2_Y_034:30 a221oi_2_Y_034:31 604.00677
37 a221oi_2_Y_034:31 u6:A 0
38 a221oi_2_Y_034:28 a221oi_2_Y_034:32 453.005077
39 a221oi_2_Y_034:32 a221oi_2_Y_034:33 453.005077
40 a221oi_2_Y_034:33 a221oi_2_Y_034:34 604.00677
41 a221oi_2_Y_034:34 a221oi_2_Y_034:35 604.00677
42 a221oi_2_Y_034:35 a221oi_2_Y_034:36 604.00677
43 a221oi_2_Y_034:36 u7:B 0
44 a221oi_2_Y_034:33 a221oi_2_Y_034:37 453.005077
45 a221oi_2_Y_034:37 a221oi_2_Y_034:38 453.005077
46 a221oi_2_Y_034:38 a221oi_2_Y_034:39 604.00677
47 a221oi_2_Y_034:39 a221oi_2_Y_034:40 604.00677
48 a221oi_2_Y_034:40 a221oi_2_Y_034:41 604.00677
49 a221oi_2_Y_034:41 u8:A 0
*END
