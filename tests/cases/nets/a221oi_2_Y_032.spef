// Written by abceff nets -seed 1
// Case net a221oi_2_Y_032: a221oi_2 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_032"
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

*D_NET a221oi_2_Y_032 10.8147965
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
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__nand2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:C I *D sky130_fd_sc_hd__nand3_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 a221oi_2_Y_032:1 0.270369914
2 a221oi_2_Y_032:2 0.540739827
3 a221oi_2_Y_032:3 0.811109741
4 a221oi_2_Y_032:4 0.811109741
5 a221oi_2_Y_032:5 0.540739827
6 a221oi_2_Y_032:6 0.40555487
7 a221oi_2_Y_032:7 0.135184957
8 a221oi_2_Y_032:8 0.135184957
9 a221oi_2_Y_032:9 0.40555487
10 a221oi_2_Y_032:10 0.135184957
11 a221oi_2_Y_032:11 0.135184957
12 a221oi_2_Y_032:12 0.540739827
13 a221oi_2_Y_032:13 0.40555487
14 a221oi_2_Y_032:14 0.135184957
15 a221oi_2_Y_032:15 0.135184957
16 a221oi_2_Y_032:16 0.40555487
17 a221oi_2_Y_032:17 0.135184957
18 a221oi_2_Y_032:18 0.135184957
19 a221oi_2_Y_032:19 0.811109741
20 a221oi_2_Y_032:20 0.540739827
21 a221oi_2_Y_032:21 0.40555487
22 a221oi_2_Y_032:22 0.135184957
23 a221oi_2_Y_032:23 0.135184957
24 a221oi_2_Y_032:24 0.40555487
25 a221oi_2_Y_032:25 0.135184957
26 a221oi_2_Y_032:26 0.135184957
27 a221oi_2_Y_032:27 0.540739827
28 a221oi_2_Y_032:28 0.40555487
29 a221oi_2_Y_032:29 0.135184957
30 a221oi_2_Y_032:30 0.135184957
31 a221oi_2_Y_032:31 0.40555487
32 a221oi_2_Y_032:32 0.135184957
33 a221oi_2_Y_032:33 0.135184957
*RES
1 u0:Y a221oi_2_Y_032:1 0
2 a221oi_2_Y_032:1 a221oi_2_Y_032:2 464.344532
3 a221oi_2_Y_032:2 a221oi_2_Y_032:3 464.344532
4 a221oi_2_Y_032:3 a221oi_2_Y_032:4 464.344532
5 a221oi_2_Y_032:4 a221oi_2_Y_032:5 464.344532
6 a221oi_2_Y_032:5 a221oi_2_Y_032:6 232.172266
7 a221oi_2_Y_032:6 a221oi_2_Y_032:7 232.172266
8 a221oi_2_Y_032:7 u1:B 0
9 a221oi_2_Y_032:6 a221oi_2_Y_032:8 232.172266
10 a221oi_2_Y_032:8 u2:A 0
11 a221oi_2_Y_032:5 a221oi_2_Y_032:9 232.172266
12 a221oi_2_Y_032:9 a221oi_2_Y_032:10 232.172266
13 a221oi_2_Y_032:10 u3:A 0
14 a221oi_2_Y_032:9 a221oi_2_Y_032:11 232.172266
15 a221oi_2_Y_032:11 u4:B 0
16 a221oi_2_Y_032:4 a221oi_2_Y_032:12 464.344532
17 a221oi_2_Y_032:12 a221oi_2_Y_032:13 232.172266
18 a221oi_2_Y_032:13 a221oi_2_Y_032:14 232.172266
19 a221oi_2_Y_032:14 u5:B 0
20 a221oi_2_Y_032:13 a221oi_2_Y_032:15 232.172266
21 a221oi_2_Y_032:15 u6:B 0
22 a221oi_2_Y_032:12 a221oi_2_Y_032:16 232.172266
23 a221oi_2_Y_032:16 a221oi_2_Y_032:17 232.172266
24 a221oi_2_Y_032:17 u7:A 0
25 a221oi_2_Y_032:16 a221oi_2_Y_032:18 232.172266
26 a221oi_2_Y_032:18 u8:B 0
27 a221oi_2_Y_032:3 a221oi_2_Y_032:19 464.344532
28 a221oi_2_Y_032:19 a221oi_2_Y_032:20 464.344532
29 a221oi_2_Y_032:20 a221oi_2_Y_032:21 232.172266
30 a221oi_2_Y_032:21 a221oi_2_Y_032:22 232.172266
31 a221oi_2_Y_032:22 u9:B 0
32 a221oi_2_Y_032:21 a221oi_2_Y_032:23 232.172266
33 a221oi_2_Y_032:23 u10:A 0
34 a221oi_2_Y_032:20 a221oi_2_Y_032:24 232.172266
35 a221oi_2_Y_032:24 a221oi_2_Y_032:25 232.172266
36 a221oi_2_Y_032:25 u11:A 0
37 a221oi_2_Y_032:24 a221oi_2_Y_032:26 232.172266
38 a221oi_2_Y_032:26 u12:B 0
39 a221oi_2_Y_032:19 a221oi_2_Y_032:27 464.344532
40 a221oi_2_Y_032:27 a221oi_2_Y_032:28 232.172266
41 a221oi_2_Y_032:28 a221oi_2_Y_032:29 232.172266
42 a221oi_2_Y_032:29 u13:B 0
43 a221oi_2_Y_032:28 a221oi_2_Y_032:30 232.172266
44 a221oi_2_Y_032:30 u14:C 0
45 a221oi_2_Y_032:27 a221oi_2_Y_032:31 232.172266
46 a221oi_2_Y_032:31 a221oi_2_Y_032:32 232.172266
47 a221oi_2_Y_032:32 u15:A 0
48 a221oi_2_Y_032:31 a221oi_2_Y_032:33 232.172266
49 a221oi_2_Y_032:33 u16:B 0
*END
