// Written by abceff nets -seed 1
// Case net a221oi_2_Y_025: a221oi_2 Y driving a htree of fanout 8 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_025"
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

*D_NET a221oi_2_Y_025 28.9938353
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:C I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_025:1 0.402692157
2 a221oi_2_Y_025:2 0.805384314
3 a221oi_2_Y_025:3 0.805384314
4 a221oi_2_Y_025:4 0.805384314
5 a221oi_2_Y_025:5 0.805384314
6 a221oi_2_Y_025:6 0.805384314
7 a221oi_2_Y_025:7 1.20807647
8 a221oi_2_Y_025:8 0.805384314
9 a221oi_2_Y_025:9 0.805384314
10 a221oi_2_Y_025:10 1.20807647
11 a221oi_2_Y_025:11 0.805384314
12 a221oi_2_Y_025:12 0.805384314
13 a221oi_2_Y_025:13 1.00673039
14 a221oi_2_Y_025:14 0.604038235
15 a221oi_2_Y_025:15 0.302019118
16 a221oi_2_Y_025:16 0.604038235
17 a221oi_2_Y_025:17 0.302019118
18 a221oi_2_Y_025:18 0.805384314
19 a221oi_2_Y_025:19 0.805384314
20 a221oi_2_Y_025:20 1.00673039
21 a221oi_2_Y_025:21 0.604038235
22 a221oi_2_Y_025:22 0.302019118
23 a221oi_2_Y_025:23 0.604038235
24 a221oi_2_Y_025:24 0.302019118
25 a221oi_2_Y_025:25 0.805384314
26 a221oi_2_Y_025:26 0.805384314
27 a221oi_2_Y_025:27 1.20807647
28 a221oi_2_Y_025:28 0.805384314
29 a221oi_2_Y_025:29 0.805384314
30 a221oi_2_Y_025:30 1.00673039
31 a221oi_2_Y_025:31 0.604038235
32 a221oi_2_Y_025:32 0.302019118
33 a221oi_2_Y_025:33 0.604038235
34 a221oi_2_Y_025:34 0.302019118
35 a221oi_2_Y_025:35 0.805384314
36 a221oi_2_Y_025:36 0.805384314
37 a221oi_2_Y_025:37 1.00673039
38 a221oi_2_Y_025:38 0.604038235
39 a221oi_2_Y_025:39 0.302019118
40 a221oi_2_Y_025:40 0.604038235
41 a221oi_2_Y_025:41 0.302019118
*RES
1 u0:Y a221oi_2_Y_025:1 0
2 a221oi_2_Y_025:1 a221oi_2_Y_025:2 691.600255
3 a221oi_2_Y_025:2 a221oi_2_Y_025:3 691.600255
4 a221oi_2_Y_025:3 a221oi_2_Y_025:4 691.600255
5 a221oi_2_Y_025:4 a221oi_2_Y_025:5 691.600255
6 a221oi_2_Y_025:5 a221oi_2_Y_025:6 691.600255
7 a221oi_2_Y_025:6 a221oi_2_Y_025:7 691.600255
8 a221oi_2_Y_025:7 a221oi_2_Y_025:8 691.600255
9 a221oi_2_Y_025:8 a221oi_2_Y_025:9 691.600255
10 a221oi_2_Y_025:9 a221oi_2_Y_025:10 691.600255
11 a221oi_2_Y_025:10 a221oi_2_Y_025:11 691.600255
12 a221oi_2_Y_025:11 a221oi_2_Y_025:12 691.600255
13 a221oi_2_Y_025:12 a221oi_2_Y_025:13 691.600255
14 a221oi_2_Y_025:13 a221oi_2_Y_025:14 518.700191
15 a221oi_2_Y_025:14 a221oi_2_Y_025:15 518.700191
16 a221oi_2_Y_025:15 u1:B 0
17 a221oi_2_Y_025:13 a221oi_2_Y_025:16 518.700191
18 a221oi_2_Y_025:16 a221oi_2_Y_025:17 518.700191
19 a221oi_2_Y_025:17 u2:B 0
20 a221oi_2_Y_025:10 a221oi_2_Y_025:18 691.600255
21 a221oi_2_Y_025:18 a221oi_2_Y_025:19 691.600255
22 a221oi_2_Y_025:19 a221oi_2_Y_025:20 691.600255
23 a221oi_2_Y_025:20 a221oi_2_Y_025:21 518.700191
24 a221oi_2_Y_025:21 a221oi_2_Y_025:22 518.700191
25 a221oi_2_Y_025:22 u3:B 0
26 a221oi_2_Y_025:20 a221oi_2_Y_025:23 518.700191
27 a221oi_2_Y_025:23 a221oi_2_Y_025:24 518.700191
28 a221oi_2_Y_025:24 u4:A 0
29 a221oi_2_Y_025:7 a221oi_2_Y_025:25 691.600255
30 a221oi_2_Y_025:25 a221oi_2_Y_025:26 691.600255
31 a221oi_2_Y_025:26 a221oi_2_Y_025:27 691.600255
32 a221oi_2_Y_025:27 a221oi_2_Y_025:28 691.600255
33 a221oi_2_Y_025:28 a221oi_2_Y_025:29 691.600255
34 a221oi_2_Y_025:29 a221oi_2_Y_025:30 691.600255
35 a221oi_2_Y_025:30 a221oi_2_Y_025:31 518.700191
36 a221oi_2_Y_025:31 a221oi_2_Y_025:32 518.700191
37 a221oi_2_Y_025:32 u5:C 0
38 a221oi_2_Y_025:30 a221oi_2_Y_025:33 518.700191
39 a221oi_2_Y_025:33 a221oi_2_Y_025:34 518.700191
40 a221oi_2_Y_025:34 u6:B 0
41 a221oi_2_Y_025:27 a221oi_2_Y_025:35 691.600255
42 a221oi_2_Y_025:35 a221oi_2_Y_025:36 691.600255
43 a221oi_2_Y_025:36 a221oi_2_Y_025:37 691.600255
44 a221oi_2_Y_025:37 a221oi_2_Y_025:38 518.700191
45 a221oi_2_Y_025:38 a221oi_2_Y_025:39 518.700191
46 a221oi_2_Y_025:39 u7:A 0
47 a221oi_2_Y_025:37 a221oi_2_Y_025:40 518.700191
48 a221oi_2_Y_025:40 a221oi_2_Y_025:41 518.700191
49 a221oi_2_Y_025:41 u8:A 0
*END
