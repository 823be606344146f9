// Written by abceff nets -seed 1
// Case net inv_1_Y_006: inv_1 Y driving a chain of fanout 32 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_006"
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

*D_NET inv_1_Y_006 7.52317581
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__nand3_1
*I u5:C I *D sky130_fd_sc_hd__nand3_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__nand2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__xnor2_1
*I u17:B I *D sky130_fd_sc_hd__xnor2_1
*I u18:A I *D sky130_fd_sc_hd__xnor2_1
*I u19:B I *D sky130_fd_sc_hd__xnor2_1
*I u20:B I *D sky130_fd_sc_hd__xnor2_1
*I u21:B I *D sky130_fd_sc_hd__nand2_1
*I u22:B I *D sky130_fd_sc_hd__nand2_1
*I u23:B I *D sky130_fd_sc_hd__nand3_1
*I u24:B I *D sky130_fd_sc_hd__xnor2_1
*I u25:B I *D sky130_fd_sc_hd__nand2_1
*I u26:A I *D sky130_fd_sc_hd__nand2_1
*I u27:A I *D sky130_fd_sc_hd__nand2_1
*I u28:A I *D sky130_fd_sc_hd__nand2_1
*I u29:B I *D sky130_fd_sc_hd__xnor2_1
*I u30:B I *D sky130_fd_sc_hd__nand2_1
*I u31:A I *D sky130_fd_sc_hd__xnor2_1
*I u32:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_006:1 0.117549622
2 inv_1_Y_006:2 0.235099244
3 inv_1_Y_006:3 0.235099244
4 inv_1_Y_006:4 0.235099244
5 inv_1_Y_006:5 0.235099244
6 inv_1_Y_006:6 0.235099244
7 inv_1_Y_006:7 0.235099244
8 inv_1_Y_006:8 0.235099244
9 inv_1_Y_006:9 0.235099244
10 inv_1_Y_006:10 0.235099244
11 inv_1_Y_006:11 0.235099244
12 inv_1_Y_006:12 0.235099244
13 inv_1_Y_006:13 0.235099244
14 inv_1_Y_006:14 0.235099244
15 inv_1_Y_006:15 0.235099244
16 inv_1_Y_006:16 0.235099244
17 inv_1_Y_006:17 0.235099244
18 inv_1_Y_006:18 0.235099244
19 inv_1_Y_006:19 0.235099244
20 inv_1_Y_006:20 0.235099244
21 inv_1_Y_006:21 0.235099244
22 inv_1_Y_006:22 0.235099244
23 inv_1_Y_006:23 0.235099244
24 inv_1_Y_006:24 0.235099244
25 inv_1_Y_006:25 0.235099244
26 inv_1_Y_006:26 0.235099244
27 inv_1_Y_006:27 0.235099244
28 inv_1_Y_006:28 0.235099244
29 inv_1_Y_006:29 0.235099244
30 inv_1_Y_006:30 0.235099244
31 inv_1_Y_006:31 0.235099244
32 inv_1_Y_006:32 0.235099244
33 inv_1_Y_006:33 0.117549622
*RES
1 u0:Y inv_1_Y_006:1 0
2 inv_1_Y_006:1 inv_1_Y_006:2 201.884609
3 inv_1_Y_006:2 u1:A 0
4 inv_1_Y_006:2 inv_1_Y_006:3 201.884609
5 inv_1_Y_006:3 u2:B 0
6 inv_1_Y_006:3 inv_1_Y_006:4 201.884609
7 inv_1_Y_006:4 u3:A 0
8 inv_1_Y_006:4 inv_1_Y_006:5 201.884609
9 inv_1_Y_006:5 u4:B 0
10 inv_1_Y_006:5 inv_1_Y_006:6 201.884609
11 inv_1_Y_006:6 u5:C 0
12 inv_1_Y_006:6 inv_1_Y_006:7 201.884609
13 inv_1_Y_006:7 u6:B 0
14 inv_1_Y_006:7 inv_1_Y_006:8 201.884609
15 inv_1_Y_006:8 u7:B 0
16 inv_1_Y_006:8 inv_1_Y_006:9 201.884609
17 inv_1_Y_006:9 u8:B 0
18 inv_1_Y_006:9 inv_1_Y_006:10 201.884609
19 inv_1_Y_006:10 u9:A 0
20 inv_1_Y_006:10 inv_1_Y_006:11 201.884609
21 inv_1_Y_006:11 u10:A 0
22 inv_1_Y_006:11 inv_1_Y_006:12 201.884609
23 inv_1_Y_006:12 u11:B 0
24 inv_1_Y_006:12 inv_1_Y_006:13 201.884609
25 inv_1_Y_006:13 u12:A 0
26 inv_1_Y_006:13 inv_1_Y_006:14 201.884609
27 inv_1_Y_006:14 u13:A 0
28 inv_1_Y_006:14 inv_1_Y_006:15 201.884609
29 inv_1_Y_006:15 u14:B 0
30 inv_1_Y_006:15 inv_1_Y_006:16 201.884609
31 inv_1_Y_006:16 u15:B 0
32 inv_1_Y_006:16 inv_1_Y_006:17 201.884609
33 inv_1_Y_006:17 u16:B 0
34 inv_1_Y_006:17 inv_1_Y_006:18 201.884609
35 inv_1_Y_006:18 u17:B 0
36 inv_1_Y_006:18 inv_1_Y_006:19 201.884609
37 inv_1_Y_006:19 u18:A 0
38 inv_1_Y_006:19 inv_1_Y_006:20 201.884609
39 inv_1_Y_006:20 u19:B 0
40 inv_1_Y_006:20 inv_1_Y_006:21 201.884609
41 inv_1_Y_006:21 u20:B 0
42 inv_1_Y_006:21 inv_1_Y_006:22 201.884609
43 inv_1_Y_006:22 u21:B 0
44 inv_1_Y_006:22 inv_1_Y_006:23 201.884609
45 inv_1_Y_006:23 u22:B 0
46 inv_1_Y_006:23 inv_1_Y_006:24 201.884609
47 inv_1_Y_006:24 u23:B 0
48 inv_1_Y_006:24 inv_1_Y_006:25 201.884609
49 inv_1_Y_006:25 u24:B 0
50 inv_1_Y_006:25 inv_1_Y_006:26 201.884609
51 inv_1_Y_006:26 u25:B 0
52 inv_1_Y_006:26 inv_1_Y_006:27 201.884609
53 inv_1_Y_006:27 u26:A 0
54 inv_1_Y_006:27 inv_1_Y_006:28 201.884609
55 inv_1_Y_006:28 u27:A 0
56 inv_1_Y_006:28 inv_1_Y_006:29 201.884609
57 inv_1_Y_006:29 u28:A 0
58 inv_1_Y_006:29 inv_1_Y_006:30 201.884609
59 inv_1_Y_006:30 u29:B 0
60 inv_1_Y_006:30 inv_1_Y_006:31 201.884609
61 inv_1_Y_006:31 u30:B 0
62 inv_1_Y_006:31 inv_1_Y_006:32 201.884609
63 inv_1_Y_006:32 u31:A 0
64 inv_1_Y_006:32 inv_1_Y_006:33 201.884609
65 inv_1_Y_006:33 u32:B 0
*END
