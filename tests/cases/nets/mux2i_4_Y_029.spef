// Written by abceff nets -seed 1
// Case net mux2i_4_Y_029: mux2i_4 Y driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_029"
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

*D_NET mux2i_4_Y_029 19.7275146
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__nand2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:B I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:A I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand3_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__nand2_1
*I u19:B I *D sky130_fd_sc_hd__nand2_1
*I u20:A I *D sky130_fd_sc_hd__nand2_1
*I u21:B I *D sky130_fd_sc_hd__xnor2_1
*I u22:A I *D sky130_fd_sc_hd__xnor2_1
*I u23:B I *D sky130_fd_sc_hd__xnor2_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__xnor2_1
*I u26:A I *D sky130_fd_sc_hd__xnor2_1
*I u27:A I *D sky130_fd_sc_hd__xnor2_1
*I u28:B I *D sky130_fd_sc_hd__xnor2_1
*I u29:B I *D sky130_fd_sc_hd__nand2_1
*I u30:A I *D sky130_fd_sc_hd__xnor2_1
*I u31:B I *D sky130_fd_sc_hd__xnor2_1
*I u32:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 mux2i_4_Y_029:1 0.308242416
2 mux2i_4_Y_029:2 0.616484832
3 mux2i_4_Y_029:3 0.616484832
4 mux2i_4_Y_029:4 0.616484832
5 mux2i_4_Y_029:5 0.616484832
6 mux2i_4_Y_029:6 0.616484832
7 mux2i_4_Y_029:7 0.616484832
8 mux2i_4_Y_029:8 0.616484832
9 mux2i_4_Y_029:9 0.616484832
10 mux2i_4_Y_029:10 0.616484832
11 mux2i_4_Y_029:11 0.616484832
12 mux2i_4_Y_029:12 0.616484832
13 mux2i_4_Y_029:13 0.616484832
14 mux2i_4_Y_029:14 0.616484832
15 mux2i_4_Y_029:15 0.616484832
16 mux2i_4_Y_029:16 0.616484832
17 mux2i_4_Y_029:17 0.616484832
18 mux2i_4_Y_029:18 0.616484832
19 mux2i_4_Y_029:19 0.616484832
20 mux2i_4_Y_029:20 0.616484832
21 mux2i_4_Y_029:21 0.616484832
22 mux2i_4_Y_029:22 0.616484832
23 mux2i_4_Y_029:23 0.616484832
24 mux2i_4_Y_029:24 0.616484832
25 mux2i_4_Y_029:25 0.616484832
26 mux2i_4_Y_029:26 0.616484832
27 mux2i_4_Y_029:27 0.616484832
28 mux2i_4_Y_029:28 0.616484832
29 mux2i_4_Y_029:29 0.616484832
30 mux2i_4_Y_029:30 0.616484832
31 mux2i_4_Y_029:31 0.616484832
32 mux2i_4_Y_029:32 0.616484832
33 mux2i_4_Y_029:33 0.308242416
*RES
1 u0:Y mux2i_4_Y_029:1 0
2 mux2i_4_Y_029:1 mux2i_4_Y_029:2 529.388343
3 mux2i_4_Y_029:2 u1:B 0
4 mux2i_4_Y_029:2 mux2i_4_Y_029:3 529.388343
5 mux2i_4_Y_029:3 u2:C 0
6 mux2i_4_Y_029:3 mux2i_4_Y_029:4 529.388343
7 mux2i_4_Y_029:4 u3:B 0
8 mux2i_4_Y_029:4 mux2i_4_Y_029:5 529.388343
9 mux2i_4_Y_029:5 u4:A 0
10 mux2i_4_Y_029:5 mux2i_4_Y_029:6 529.388343
11 mux2i_4_Y_029:6 u5:B 0
12 mux2i_4_Y_029:6 mux2i_4_Y_029:7 529.388343
13 mux2i_4_Y_029:7 u6:A 0
14 mux2i_4_Y_029:7 mux2i_4_Y_029:8 529.388343
15 mux2i_4_Y_029:8 u7:B 0
16 mux2i_4_Y_029:8 mux2i_4_Y_029:9 529.388343
17 mux2i_4_Y_029:9 u8:B 0
18 mux2i_4_Y_029:9 mux2i_4_Y_029:10 529.388343
19 mux2i_4_Y_029:10 u9:B 0
20 mux2i_4_Y_029:10 mux2i_4_Y_029:11 529.388343
21 mux2i_4_Y_029:11 u10:A 0
22 mux2i_4_Y_029:11 mux2i_4_Y_029:12 529.388343
23 mux2i_4_Y_029:12 u11:A 0
24 mux2i_4_Y_029:12 mux2i_4_Y_029:13 529.388343
25 mux2i_4_Y_029:13 u12:B 0
26 mux2i_4_Y_029:13 mux2i_4_Y_029:14 529.388343
27 mux2i_4_Y_029:14 u13:A 0
28 mux2i_4_Y_029:14 mux2i_4_Y_029:15 529.388343
29 mux2i_4_Y_029:15 u14:A 0
30 mux2i_4_Y_029:15 mux2i_4_Y_029:16 529.388343
31 mux2i_4_Y_029:16 u15:B 0
32 mux2i_4_Y_029:16 mux2i_4_Y_029:17 529.388343
33 mux2i_4_Y_029:17 u16:B 0
34 mux2i_4_Y_029:17 mux2i_4_Y_029:18 529.388343
35 mux2i_4_Y_029:18 u17:B 0
36 mux2i_4_Y_029:18 mux2i_4_Y_029:19 529.388343
37 mux2i_4_Y_029:19 u18:A 0
38 mux2i_4_Y_029:19 mux2i_4_Y_029:20 529.388343
39 mux2i_4_Y_029:20 u19:B 0
40 mux2i_4_Y_029:20 mux2i_4_Y_029:21 529.388343
41 mux2i_4_Y_029:21 u20:A 0
42 mux2i_4_Y_029:21 mux2i_4_Y_029:22 529.388343
43 mux2i_4_Y_029:22 u21:B 0
44 mux2i_4_Y_029:22 mux2i_4_Y_029:23 529.388343
45 mux2i_4_Y_029:23 u22:A 0
46 mux2i_4_Y_029:23 mux2i_4_Y_029:24 529.388343
47 mux2i_4_Y_029:24 u23:B 0
48 mux2i_4_Y_029:24 mux2i_4_Y_029:25 529.388343
49 mux2i_4_Y_029:25 u24:B 0
50 mux2i_4_Y_029:25 mux2i_4_Y_029:26 529.388343
51 mux2i_4_Y_029:26 u25:B 0
52 mux2i_4_Y_029:26 mux2i_4_Y_029:27 529.388343
53 mux2i_4_Y_029:27 u26:A 0
54 mux2i_4_Y_029:27 mux2i_4_Y_029:28 529.388343
55 mux2i_4_Y_029:28 u27:A 0
56 mux2i_4_Y_029:28 mux2i_4_Y_029:29 529.388343
57 mux2i_4_Y_029:29 u28:B 0
58 mux2i_4_Y_029:29 mux2i_4_Y_029:30 529.388343
59 mux2i_4_Y_029:30 u29:B 0
60 mux2i_4_Y_029:30 mux2i_4_Y_029:31 529.388343
61 mux2i_4_Y_029:31 u30:A 0
62 mux2i_4_Y_029:31 mux2i_4_Y_029:32 529.388343
63 mux2i_4_Y_029:32 u31:B 0
64 mux2i_4_Y_029:32 mux2i_4_Y_029:33 529.388343
65 mux2i_4_Y_029:33 u32:A 0
*END
