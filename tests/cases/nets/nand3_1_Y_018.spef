// Written by abceff nets -seed 1
// Case net nand3_1_Y_018: nand3_1 Y driving a htree of fanout 16 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_018"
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

*D_NET nand3_1_Y_018 12.3178508
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__nand3_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__nand2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__nand3_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand3_1_Y_018:1 0.30794627
2 nand3_1_Y_018:2 0.61589254
3 nand3_1_Y_018:3 0.92383881
4 nand3_1_Y_018:4 0.92383881
5 nand3_1_Y_018:5 0.61589254
6 nand3_1_Y_018:6 0.461919405
7 nand3_1_Y_018:7 0.153973135
8 nand3_1_Y_018:8 0.153973135
9 nand3_1_Y_018:9 0.461919405
10 nand3_1_Y_018:10 0.153973135
11 nand3_1_Y_018:11 0.153973135
12 nand3_1_Y_018:12 0.61589254
13 nand3_1_Y_018:13 0.461919405
14 nand3_1_Y_018:14 0.153973135
15 nand3_1_Y_018:15 0.153973135
16 nand3_1_Y_018:16 0.461919405
17 nand3_1_Y_018:17 0.153973135
18 nand3_1_Y_018:18 0.153973135
19 nand3_1_Y_018:19 0.92383881
20 nand3_1_Y_018:20 0.61589254
21 nand3_1_Y_018:21 0.461919405
22 nand3_1_Y_018:22 0.153973135
23 nand3_1_Y_018:23 0.153973135
24 nand3_1_Y_018:24 0.461919405
25 nand3_1_Y_018:25 0.153973135
26 nand3_1_Y_018:26 0.153973135
27 nand3_1_Y_018:27 0.61589254
28 nand3_1_Y_018:28 0.461919405
29 nand3_1_Y_018:29 0.153973135
30 nand3_1_Y_018:30 0.153973135
31 nand3_1_Y_018:31 0.461919405
32 nand3_1_Y_018:32 0.153973135
33 nand3_1_Y_018:33 0.153973135
*RES
1 u0:Y nand3_1_Y_018:1 0
2 nand3_1_Y_018:1 nand3_1_Y_018:2 6.48908121
3 nand3_1_Y_018:2 nand3_1_Y_018:3 6.48908121
4 nand3_1_Y_018:3 nand3_1_Y_018:4 6.48908121
5 nand3_1_Y_018:4 nand3_1_Y_018:5 6.48908121
6 nand3_1_Y_018:5 nand3_1_Y_018:6 3.24454061
7 nand3_1_Y_018:6 nand3_1_Y_018:7 3.24454061
8 nand3_1_Y_018:7 u1:A 0
9 nand3_1_Y_018:6 nand3_1_Y_018:8 3.24454061
10 nand3_1_Y_018:8 u2:A 0
11 nand3_1_Y_018:5 nand3_1_Y_018:9 3.24454061
12 nand3_1_Y_018:9 nand3_1_Y_018:10 3.24454061
13 nand3_1_Y_018:10 u3:A 0
14 nand3_1_Y_018:9 nand3_1_Y_018:11 3.24454061
15 nand3_1_Y_018:11 u4:B 0
16 nand3_1_Y_018:4 nand3_1_Y_018:12 6.48908121
17 nand3_1_Y_018:12 nand3_1_Y_018:13 3.24454061
18 nand3_1_Y_018:13 nand3_1_Y_018:14 3.24454061
19 nand3_1_Y_018:14 u5:A 0
20 nand3_1_Y_018:13 nand3_1_Y_018:15 3.24454061
21 nand3_1_Y_018:15 u6:B 0
22 nand3_1_Y_018:12 nand3_1_Y_018:16 3.24454061
23 nand3_1_Y_018:16 nand3_1_Y_018:17 3.24454061
24 nand3_1_Y_018:17 u7:B 0
25 nand3_1_Y_018:16 nand3_1_Y_018:18 3.24454061
26 nand3_1_Y_018:18 u8:A 0
27 nand3_1_Y_018:3 nand3_1_Y_018:19 6.48908121
28 nand3_1_Y_018:19 nand3_1_Y_018:20 6.48908121
29 nand3_1_Y_018:20 nand3_1_Y_018:21 3.24454061
30 nand3_1_Y_018:21 nand3_1_Y_018:22 3.24454061
31 nand3_1_Y_018:22 u9:A 0
32 nand3_1_Y_018:21 nand3_1_Y_018:23 3.24454061
33 nand3_1_Y_018:23 u10:A 0
34 nand3_1_Y_018:20 nand3_1_Y_018:24 3.24454061
35 nand3_1_Y_018:24 nand3_1_Y_018:25 3.24454061
36 nand3_1_Y_018:25 u11:A 0
37 nand3_1_Y_018:24 nand3_1_Y_018:26 3.24454061
38 nand3_1_Y_018:26 u12:A 0
39 nand3_1_Y_018:19 nand3_1_Y_018:27 6.48908121
40 nand3_1_Y_018:27 nand3_1_Y_018:28 3.24454061
41 nand3_1_Y_018:28 nand3_1_Y_018:29 3.24454061
42 nand3_1_Y_018:29 u13:B 0
43 nand3_1_Y_018:28 nand3_1_Y_018:30 3.24454061
44 nand3_1_Y_018:30 u14:A 0
45 nand3_1_Y_018:27 nand3_1_Y_018:31 3.24454061
46 nand3_1_Y_018:31 nand3_1_Y_018:32 3.24454061
47 nand3_1_Y_018:32 u15:A 0
48 nand3_1_Y_018:31 nand3_1_Y_018:33 3.24454061
49 nand3_1_Y_018:33 u16:B 0
*END
