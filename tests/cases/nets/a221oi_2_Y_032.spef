// Written by abceff nets -seed 1
// Case net a221oi_2_Y_032: a221oi_2 Y driving a comb of fanout 16 in li1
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

*D_NET a221oi_2_Y_032 8.96833699
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_032:1 0.0560521062
2 a221oi_2_Y_032:2 0.336312637
3 a221oi_2_Y_032:3 0.224208425
4 a221oi_2_Y_032:4 0.336312637
5 a221oi_2_Y_032:5 0.224208425
6 a221oi_2_Y_032:6 0.336312637
7 a221oi_2_Y_032:7 0.224208425
8 a221oi_2_Y_032:8 0.336312637
9 a221oi_2_Y_032:9 0.224208425
10 a221oi_2_Y_032:10 0.336312637
11 a221oi_2_Y_032:11 0.224208425
12 a221oi_2_Y_032:12 0.336312637
13 a221oi_2_Y_032:13 0.224208425
14 a221oi_2_Y_032:14 0.336312637
15 a221oi_2_Y_032:15 0.224208425
16 a221oi_2_Y_032:16 0.336312637
17 a221oi_2_Y_032:17 0.224208425
18 a221oi_2_Y_032:18 0.336312637
19 a221oi_2_Y_032:19 0.224208425
20 a221oi_2_Y_032:20 0.336312637
21 a221oi_2_Y_032:21 0.224208425
22 a221oi_2_Y_032:22 0.336312637
23 a221oi_2_Y_032:23 0.224208425
24 a221oi_2_Y_032:24 0.336312637
25 a221oi_2_Y_032:25 0.224208425
26 a221oi_2_Y_032:26 0.336312637
27 a221oi_2_Y_032:27 0.224208425
28 a221oi_2_Y_032:28 0.336312637
29 a221oi_2_Y_032:29 0.224208425
30 a221oi_2_Y_032:30 0.336312637
31 a221oi_2_Y_032:31 0.224208425
32 a221oi_2_Y_032:32 0.280260531
33 a221oi_2_Y_032:33 0.224208425
*RES
1 u0:Y a221oi_2_Y_032:1 0
2 a221oi_2_Y_032:1 a221oi_2_Y_032:2 96.2662179
3 a221oi_2_Y_032:2 a221oi_2_Y_032:3 385.064871
4 a221oi_2_Y_032:3 u1:A 0
5 a221oi_2_Y_032:2 a221oi_2_Y_032:4 96.2662179
6 a221oi_2_Y_032:4 a221oi_2_Y_032:5 385.064871
7 a221oi_2_Y_032:5 u2:B 0
8 a221oi_2_Y_032:4 a221oi_2_Y_032:6 96.2662179
9 a221oi_2_Y_032:6 a221oi_2_Y_032:7 385.064871
10 a221oi_2_Y_032:7 u3:B 0
11 a221oi_2_Y_032:6 a221oi_2_Y_032:8 96.2662179
12 a221oi_2_Y_032:8 a221oi_2_Y_032:9 385.064871
13 a221oi_2_Y_032:9 u4:B 0
14 a221oi_2_Y_032:8 a221oi_2_Y_032:10 96.2662179
15 a221oi_2_Y_032:10 a221oi_2_Y_032:11 385.064871
16 a221oi_2_Y_032:11 u5:A 0
17 a221oi_2_Y_032:10 a221oi_2_Y_032:12 96.2662179
18 a221oi_2_Y_032:12 a221oi_2_Y_032:13 385.064871
19 a221oi_2_Y_032:13 u6:B 0
20 a221oi_2_Y_032:12 a221oi_2_Y_032:14 96.2662179
21 a221oi_2_Y_032:14 a221oi_2_Y_032:15 385.064871
22 a221oi_2_Y_032:15 u7:B 0
23 a221oi_2_Y_032:14 a221oi_2_Y_032:16 96.2662179
24 a221oi_2_Y_032:16 a221oi_2_Y_032:17 385.064871
25 a221oi_2_Y_032:17 u8:A 0
26 a221oi_2_Y_032:16 a221oi_2_Y_032:18 96.2662179
27 a221oi_2_Y_032:18 a221oi_2_Y_032:19 385.064871
28 a221oi_2_Y_032:19 u9:A 0
29 a221oi_2_Y_032:18 a221oi_2_Y_032:20 96.2662179
30 a221oi_2_Y_032:20 a221oi_2_Y_032:21 385.064871
31 a221oi_2_Y_032:21 u10:B 0
32 a221oi_2_Y_032:20 a221oi_2_Y_032:22 96.2662179
33 a221oi_2_Y_032:22 a221oi_2_Y_032:23 385.064871
34 a221oi_2_Y_032:23 u11:B 0
35 a221oi_2_Y_032:22 a221oi_2_Y_032:24 96.2662179
36 a221oi_2_Y_032:24 a221oi_2_Y_032:25 385.064871
37 a221oi_2_Y_032:25 u12:C 0
38 a221oi_2_Y_032:24 a221oi_2_Y_032:26 96.2662179
39 a221oi_2_Y_032:26 a221oi_2_Y_032:27 385.064871
40 a221oi_2_Y_032:27 u13:A 0
41 a221oi_2_Y_032:26 a221oi_2_Y_032:28 96.2662179
42 a221oi_2_Y_032:28 a221oi_2_Y_032:29 385.064871
43 a221oi_2_Y_032:29 u14:B 0
44 a221oi_2_Y_032:28 a221oi_2_Y_032:30 96.2662179
45 a221oi_2_Y_032:30 a221oi_2_Y_032:31 385.064871
46 a221oi_2_Y_032:31 u15:B 0
47 a221oi_2_Y_032:30 a221oi_2_Y_032:32 96.2662179
48 a221oi_2_Y_032:32 a221oi_2_Y_032:33 385.064871
49 a221oi_2_Y_032:33 u16:B 0
*END
