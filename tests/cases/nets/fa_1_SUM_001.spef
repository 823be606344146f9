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

*D_NET fa_1_SUM_001 24.3852254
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
1 fa_1_SUM_001:1 12.1926127
2 fa_1_SUM_001:2 0.381019147
3 fa_1_SUM_001:3 0.381019147
4 fa_1_SUM_001:4 0.381019147
5 fa_1_SUM_001:5 0.381019147
6 fa_1_SUM_001:6 0.381019147
7 fa_1_SUM_001:7 0.381019147
8 fa_1_SUM_001:8 0.381019147
9 fa_1_SUM_001:9 0.381019147
10 fa_1_SUM_001:10 0.381019147
11 fa_1_SUM_001:11 0.381019147
12 fa_1_SUM_001:12 0.381019147
13 fa_1_SUM_001:13 0.381019147
14 fa_1_SUM_001:14 0.381019147
15 fa_1_SUM_001:15 0.381019147
16 fa_1_SUM_001:16 0.381019147
17 fa_1_SUM_001:17 0.381019147
18 fa_1_SUM_001:18 0.381019147
19 fa_1_SUM_001:19 0.381019147
20 fa_1_SUM_001:20 0.381019147
21 fa_1_SUM_001:21 0.381019147
22 fa_1_SUM_001:22 0.381019147
23 fa_1_SUM_001:23 0.381019147
24 fa_1_SUM_001:24 0.381019147
25 fa_1_SUM_001:25 0.381019147
26 fa_1_SUM_001:26 0.381019147
27 fa_1_SUM_001:27 0.381019147
28 fa_1_SUM_001:28 0.381019147
29 fa_1_SUM_001:29 0.381019147
30 fa_1_SUM_001:30 0.381019147
31 fa_1_SUM_001:31 0.381019147
32 fa_1_SUM_001:32 0.381019147
33 fa_1_SUM_001:33 0.381019147
*RES
1 u0:SUM fa_1_SUM_001:1 0
2 fa_1_SUM_001:1 fa_1_SUM_001:2 8.02888175
3 fa_1_SUM_001:2 u1:A 0
4 fa_1_SUM_001:1 fa_1_SUM_001:3 8.02888175
5 fa_1_SUM_001:3 u2:B 0
6 fa_1_SUM_001:1 fa_1_SUM_001:4 8.02888175
7 fa_1_SUM_001:4 u3:A 0
8 fa_1_SUM_001:1 fa_1_SUM_001:5 8.02888175
9 fa_1_SUM_001:5 u4:A 0
10 fa_1_SUM_001:1 fa_1_SUM_001:6 8.02888175
11 fa_1_SUM_001:6 u5:B 0
12 fa_1_SUM_001:1 fa_1_SUM_001:7 8.02888175
13 fa_1_SUM_001:7 u6:B 0
14 fa_1_SUM_001:1 fa_1_SUM_001:8 8.02888175
15 fa_1_SUM_001:8 u7:A 0
16 fa_1_SUM_001:1 fa_1_SUM_001:9 8.02888175
17 fa_1_SUM_001:9 u8:A 0
18 fa_1_SUM_001:1 fa_1_SUM_001:10 8.02888175
19 fa_1_SUM_001:10 u9:A 0
20 fa_1_SUM_001:1 fa_1_SUM_001:11 8.02888175
21 fa_1_SUM_001:11 u10:B 0
22 fa_1_SUM_001:1 fa_1_SUM_001:12 8.02888175
23 fa_1_SUM_001:12 u11:A 0
24 fa_1_SUM_001:1 fa_1_SUM_001:13 8.02888175
25 fa_1_SUM_001:13 u12:A 0
26 fa_1_SUM_001:1 fa_1_SUM_001:14 8.02888175
27 fa_1_SUM_001:14 u13:B 0
28 fa_1_SUM_001:1 fa_1_SUM_001:15 8.02888175
29 fa_1_SUM_001:15 u14:A 0
30 fa_1_SUM_001:1 fa_1_SUM_001:16 8.02888175
31 fa_1_SUM_001:16 u15:A 0
32 fa_1_SUM_001:1 fa_1_SUM_001:17 8.02888175
33 fa_1_SUM_001:17 u16:A 0
34 fa_1_SUM_001:1 fa_1_SUM_001:18 8.02888175
35 fa_1_SUM_001:18 u17:A 0
36 fa_1_SUM_001:1 fa_1_SUM_001:19 8.02888175
37 fa_1_SUM_001:19 u18:B 0
38 fa_1_SUM_001:1 fa_1_SUM_001:20 8.02888175
39 fa_1_SUM_001:20 u19:B 0
40 fa_1_SUM_001:1 fa_1_SUM_001:21 8.02888175
41 fa_1_SUM_001:21 u20:B 0
42 fa_1_SUM_001:1 fa_1_SUM_001:22 8.02888175
43 fa_1_SUM_001:22 u21:A 0
44 fa_1_SUM_001:1 fa_1_SUM_001:23 8.02888175
45 fa_1_SUM_001:23 u22:B 0
46 fa_1_SUM_001:1 fa_1_SUM_001:24 8.02888175
47 fa_1_SUM_001:24 u23:A 0
48 fa_1_SUM_001:1 fa_1_SUM_001:25 8.02888175
49 fa_1_SUM_001:25 u24:A 0
50 fa_1_SUM_001:1 fa_1_SUM_001:26 8.02888175
51 fa_1_SUM_001:26 u25:A 0
52 fa_1_SUM_001:1 fa_1_SUM_001:27 8.02888175
53 fa_1_SUM_001:27 u26:A 0
54 fa_1_SUM_001:1 fa_1_SUM_001:28 8.02888175
55 fa_1_SUM_001:28 u27:C 0
56 fa_1_SUM_001:1 fa_1_SUM_001:29 8.02888175
57 fa_1_SUM_001:29 u28:B 0
58 fa_1_SUM_001:1 fa_1_SUM_001:30 8.02888175
59 fa_1_SUM_001:30 u29:A 0
60 fa_1_SUM_001:1 fa_1_SUM_001:31 8.02888175
61 fa_1_SUM_001:31 u30:A 0
62 fa_1_SUM_001:1 fa_1_SUM_001:32 8.02888175
63 fa_1_SUM_001:32 u31:A 0
64 fa_1_SUM_001:1 fa_1_SUM_001:33 8.02888175
65 fa_1_SUM_001:33 u32:B 0
*END
