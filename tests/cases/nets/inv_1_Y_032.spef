// Written by abceff nets -seed 1
// Case net inv_1_Y_032: inv_1 Y driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_032"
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

*D_NET inv_1_Y_032 2.44185478
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:C I *D sky130_fd_sc_hd__nand3_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__nand2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:A I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand3_1
*I u22:C I *D sky130_fd_sc_hd__nand3_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:A I *D sky130_fd_sc_hd__xnor2_1
*I u26:B I *D sky130_fd_sc_hd__nand2_1
*I u27:B I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:C I *D sky130_fd_sc_hd__nand3_1
*I u32:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 inv_1_Y_032:1 0.038153981
2 inv_1_Y_032:2 0.076307962
3 inv_1_Y_032:3 0.076307962
4 inv_1_Y_032:4 0.076307962
5 inv_1_Y_032:5 0.076307962
6 inv_1_Y_032:6 0.076307962
7 inv_1_Y_032:7 0.076307962
8 inv_1_Y_032:8 0.076307962
9 inv_1_Y_032:9 0.076307962
10 inv_1_Y_032:10 0.076307962
11 inv_1_Y_032:11 0.076307962
12 inv_1_Y_032:12 0.076307962
13 inv_1_Y_032:13 0.076307962
14 inv_1_Y_032:14 0.076307962
15 inv_1_Y_032:15 0.076307962
16 inv_1_Y_032:16 0.076307962
17 inv_1_Y_032:17 0.076307962
18 inv_1_Y_032:18 0.076307962
19 inv_1_Y_032:19 0.076307962
20 inv_1_Y_032:20 0.076307962
21 inv_1_Y_032:21 0.076307962
22 inv_1_Y_032:22 0.076307962
23 inv_1_Y_032:23 0.076307962
24 inv_1_Y_032:24 0.076307962
25 inv_1_Y_032:25 0.076307962
26 inv_1_Y_032:26 0.076307962
27 inv_1_Y_032:27 0.076307962
28 inv_1_Y_032:28 0.076307962
29 inv_1_Y_032:29 0.076307962
30 inv_1_Y_032:30 0.076307962
31 inv_1_Y_032:31 0.076307962
32 inv_1_Y_032:32 0.076307962
33 inv_1_Y_032:33 0.038153981
*RES
1 u0:Y inv_1_Y_032:1 0
2 inv_1_Y_032:1 inv_1_Y_032:2 65.5272335
3 inv_1_Y_032:2 u1:A 0
4 inv_1_Y_032:2 inv_1_Y_032:3 65.5272335
5 inv_1_Y_032:3 u2:A 0
6 inv_1_Y_032:3 inv_1_Y_032:4 65.5272335
7 inv_1_Y_032:4 u3:A 0
8 inv_1_Y_032:4 inv_1_Y_032:5 65.5272335
9 inv_1_Y_032:5 u4:A 0
10 inv_1_Y_032:5 inv_1_Y_032:6 65.5272335
11 inv_1_Y_032:6 u5:B 0
12 inv_1_Y_032:6 inv_1_Y_032:7 65.5272335
13 inv_1_Y_032:7 u6:A 0
14 inv_1_Y_032:7 inv_1_Y_032:8 65.5272335
15 inv_1_Y_032:8 u7:B 0
16 inv_1_Y_032:8 inv_1_Y_032:9 65.5272335
17 inv_1_Y_032:9 u8:A 0
18 inv_1_Y_032:9 inv_1_Y_032:10 65.5272335
19 inv_1_Y_032:10 u9:C 0
20 inv_1_Y_032:10 inv_1_Y_032:11 65.5272335
21 inv_1_Y_032:11 u10:B 0
22 inv_1_Y_032:11 inv_1_Y_032:12 65.5272335
23 inv_1_Y_032:12 u11:B 0
24 inv_1_Y_032:12 inv_1_Y_032:13 65.5272335
25 inv_1_Y_032:13 u12:B 0
26 inv_1_Y_032:13 inv_1_Y_032:14 65.5272335
27 inv_1_Y_032:14 u13:B 0
28 inv_1_Y_032:14 inv_1_Y_032:15 65.5272335
29 inv_1_Y_032:15 u14:B 0
30 inv_1_Y_032:15 inv_1_Y_032:16 65.5272335
31 inv_1_Y_032:16 u15:A 0
32 inv_1_Y_032:16 inv_1_Y_032:17 65.5272335
33 inv_1_Y_032:17 u16:A 0
34 inv_1_Y_032:17 inv_1_Y_032:18 65.5272335
35 inv_1_Y_032:18 u17:A 0
36 inv_1_Y_032:18 inv_1_Y_032:19 65.5272335
37 inv_1_Y_032:19 u18:A 0
38 inv_1_Y_032:19 inv_1_Y_032:20 65.5272335
39 inv_1_Y_032:20 u19:B 0
40 inv_1_Y_032:20 inv_1_Y_032:21 65.5272335
41 inv_1_Y_032:21 u20:A 0
42 inv_1_Y_032:21 inv_1_Y_032:22 65.5272335
43 inv_1_Y_032:22 u21:B 0
44 inv_1_Y_032:22 inv_1_Y_032:23 65.5272335
45 inv_1_Y_032:23 u22:C 0
46 inv_1_Y_032:23 inv_1_Y_032:24 65.5272335
47 inv_1_Y_032:24 u23:B 0
48 inv_1_Y_032:24 inv_1_Y_032:25 65.5272335
49 inv_1_Y_032:25 u24:B 0
50 inv_1_Y_032:25 inv_1_Y_032:26 65.5272335
51 inv_1_Y_032:26 u25:A 0
52 inv_1_Y_032:26 inv_1_Y_032:27 65.5272335
53 inv_1_Y_032:27 u26:B 0
54 inv_1_Y_032:27 inv_1_Y_032:28 65.5272335
55 inv_1_Y_032:28 u27:B 0
56 inv_1_Y_032:28 inv_1_Y_032:29 65.5272335
57 inv_1_Y_032:29 u28:B 0
58 inv_1_Y_032:29 inv_1_Y_032:30 65.5272335
59 inv_1_Y_032:30 u29:A 0
60 inv_1_Y_032:30 inv_1_Y_032:31 65.5272335
61 inv_1_Y_032:31 u30:B 0
62 inv_1_Y_032:31 inv_1_Y_032:32 65.5272335
63 inv_1_Y_032:32 u31:C 0
64 inv_1_Y_032:32 inv_1_Y_032:33 65.5272335
65 inv_1_Y_032:33 u32:A 0
*END
