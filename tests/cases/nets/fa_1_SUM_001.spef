// Written by abceff nets -seed 1
// Case net fa_1_SUM_001: fa_1 SUM driving a star of fanout 32 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_001"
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

*D_NET fa_1_SUM_001 3.13957571
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__nand2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__nand2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__nand2_1
*I u17:A I *D sky130_fd_sc_hd__xnor2_1
*I u18:B I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:A I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__xnor2_1
*I u23:A I *D sky130_fd_sc_hd__xnor2_1
*I u24:A I *D sky130_fd_sc_hd__nand2_1
*I u25:A I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:C I *D sky130_fd_sc_hd__nand3_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:A I *D sky130_fd_sc_hd__xnor2_1
*I u30:A I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__nand2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_001:1 1.56978786
2 fa_1_SUM_001:2 0.0490558705
3 fa_1_SUM_001:3 0.0490558705
4 fa_1_SUM_001:4 0.0490558705
5 fa_1_SUM_001:5 0.0490558705
6 fa_1_SUM_001:6 0.0490558705
7 fa_1_SUM_001:7 0.0490558705
8 fa_1_SUM_001:8 0.0490558705
9 fa_1_SUM_001:9 0.0490558705
10 fa_1_SUM_001:10 0.0490558705
11 fa_1_SUM_001:11 0.0490558705
12 fa_1_SUM_001:12 0.0490558705
13 fa_1_SUM_001:13 0.0490558705
14 fa_1_SUM_001:14 0.0490558705
15 fa_1_SUM_001:15 0.0490558705
16 fa_1_SUM_001:16 0.0490558705
17 fa_1_SUM_001:17 0.0490558705
18 fa_1_SUM_001:18 0.0490558705
19 fa_1_SUM_001:19 0.0490558705
20 fa_1_SUM_001:20 0.0490558705
21 fa_1_SUM_001:21 0.0490558705
22 fa_1_SUM_001:22 0.0490558705
23 fa_1_SUM_001:23 0.0490558705
24 fa_1_SUM_001:24 0.0490558705
25 fa_1_SUM_001:25 0.0490558705
26 fa_1_SUM_001:26 0.0490558705
27 fa_1_SUM_001:27 0.0490558705
28 fa_1_SUM_001:28 0.0490558705
29 fa_1_SUM_001:29 0.0490558705
30 fa_1_SUM_001:30 0.0490558705
31 fa_1_SUM_001:31 0.0490558705
32 fa_1_SUM_001:32 0.0490558705
33 fa_1_SUM_001:33 0.0490558705
*RES
1 u0:SUM fa_1_SUM_001:1 0
2 fa_1_SUM_001:1 fa_1_SUM_001:2 1.03371126
3 fa_1_SUM_001:2 u1:A 0
4 fa_1_SUM_001:1 fa_1_SUM_001:3 1.03371126
5 fa_1_SUM_001:3 u2:B 0
6 fa_1_SUM_001:1 fa_1_SUM_001:4 1.03371126
7 fa_1_SUM_001:4 u3:A 0
8 fa_1_SUM_001:1 fa_1_SUM_001:5 1.03371126
9 fa_1_SUM_001:5 u4:A 0
10 fa_1_SUM_001:1 fa_1_SUM_001:6 1.03371126
11 fa_1_SUM_001:6 u5:B 0
12 fa_1_SUM_001:1 fa_1_SUM_001:7 1.03371126
13 fa_1_SUM_001:7 u6:B 0
14 fa_1_SUM_001:1 fa_1_SUM_001:8 1.03371126
15 fa_1_SUM_001:8 u7:A 0
16 fa_1_SUM_001:1 fa_1_SUM_001:9 1.03371126
17 fa_1_SUM_001:9 u8:A 0
18 fa_1_SUM_001:1 fa_1_SUM_001:10 1.03371126
19 fa_1_SUM_001:10 u9:A 0
20 fa_1_SUM_001:1 fa_1_SUM_001:11 1.03371126
21 fa_1_SUM_001:11 u10:B 0
22 fa_1_SUM_001:1 fa_1_SUM_001:12 1.03371126
23 fa_1_SUM_001:12 u11:A 0
24 fa_1_SUM_001:1 fa_1_SUM_001:13 1.03371126
25 fa_1_SUM_001:13 u12:A 0
26 fa_1_SUM_001:1 fa_1_SUM_001:14 1.03371126
27 fa_1_SUM_001:14 u13:B 0
28 fa_1_SUM_001:1 fa_1_SUM_001:15 1.03371126
29 fa_1_SUM_001:15 u14:A 0
30 fa_1_SUM_001:1 fa_1_SUM_001:16 1.03371126
31 fa_1_SUM_001:16 u15:A 0
32 fa_1_SUM_001:1 fa_1_SUM_001:17 1.03371126
33 fa_1_SUM_001:17 u16:A 0
34 fa_1_SUM_001:1 fa_1_SUM_001:18 1.03371126
35 fa_1_SUM_001:18 u17:A 0
36 fa_1_SUM_001:1 fa_1_SUM_001:19 1.03371126
37 fa_1_SUM_001:19 u18:B 0
38 fa_1_SUM_001:1 fa_1_SUM_001:20 1.03371126
39 fa_1_SUM_001:20 u19:B 0
40 fa_1_SUM_001:1 fa_1_SUM_001:21 1.03371126
41 fa_1_SUM_001:21 u20:B 0
42 fa_1_SUM_001:1 fa_1_SUM_001:22 1.03371126
43 fa_1_SUM_001:22 u21:A 0
44 fa_1_SUM_001:1 fa_1_SUM_001:23 1.03371126
45 fa_1_SUM_001:23 u22:B 0
46 fa_1_SUM_001:1 fa_1_SUM_001:24 1.03371126
47 fa_1_SUM_001:24 u23:A 0
48 fa_1_SUM_001:1 fa_1_SUM_001:25 1.03371126
49 fa_1_SUM_001:25 u24:A 0
50 fa_1_SUM_001:1 fa_1_SUM_001:26 1.03371126
51 fa_1_SUM_001:26 u25:A 0
52 fa_1_SUM_001:1 fa_1_SUM_001:27 1.03371126
53 fa_1_SUM_001:27 u26:A 0
54 fa_1_SUM_001:1 fa_1_SUM_001:28 1.03371126
55 fa_1_SUM_001:28 u27:C 0
56 fa_1_SUM_001:1 fa_1_SUM_001:29 1.03371126
57 fa_1_SUM_001:29 u28:B 0
58 fa_1_SUM_001:1 fa_1_SUM_001:30 1.03371126
59 fa_1_SUM_001:30 u29:A 0
60 fa_1_SUM_001:1 fa_1_SUM_001:31 1.03371126
61 fa_1_SUM_001:31 u30:A 0
62 fa_1_SUM_001:1 fa_1_SUM_001:32 1.03371126
63 fa_1_SUM_001:32 u31:A 0
64 fa_1_SUM_001:1 fa_1_SUM_001:33 1.03371126
65 fa_1_SUM_001:33 u32:B 0
*END
