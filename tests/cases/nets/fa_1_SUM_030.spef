// Written by abceff nets -seed 1
// Case net fa_1_SUM_030: fa_1 SUM driving a comb of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_030"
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

*D_NET fa_1_SUM_030 25.7041167
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:A I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__nand2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:C I *D sky130_fd_sc_hd__nand3_1
*I u13:A I *D sky130_fd_sc_hd__xnor2_1
*I u14:B I *D sky130_fd_sc_hd__xnor2_1
*I u15:B I *D sky130_fd_sc_hd__xnor2_1
*I u16:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_030:1 0.160650729
2 fa_1_SUM_030:2 0.642602917
3 fa_1_SUM_030:3 0.642602917
4 fa_1_SUM_030:4 0.321301459
5 fa_1_SUM_030:5 0.642602917
6 fa_1_SUM_030:6 0.642602917
7 fa_1_SUM_030:7 0.321301459
8 fa_1_SUM_030:8 0.642602917
9 fa_1_SUM_030:9 0.642602917
10 fa_1_SUM_030:10 0.321301459
11 fa_1_SUM_030:11 0.642602917
12 fa_1_SUM_030:12 0.642602917
13 fa_1_SUM_030:13 0.321301459
14 fa_1_SUM_030:14 0.642602917
15 fa_1_SUM_030:15 0.642602917
16 fa_1_SUM_030:16 0.321301459
17 fa_1_SUM_030:17 0.642602917
18 fa_1_SUM_030:18 0.642602917
19 fa_1_SUM_030:19 0.321301459
20 fa_1_SUM_030:20 0.642602917
21 fa_1_SUM_030:21 0.642602917
22 fa_1_SUM_030:22 0.321301459
23 fa_1_SUM_030:23 0.642602917
24 fa_1_SUM_030:24 0.642602917
25 fa_1_SUM_030:25 0.321301459
26 fa_1_SUM_030:26 0.642602917
27 fa_1_SUM_030:27 0.642602917
28 fa_1_SUM_030:28 0.321301459
29 fa_1_SUM_030:29 0.642602917
30 fa_1_SUM_030:30 0.642602917
31 fa_1_SUM_030:31 0.321301459
32 fa_1_SUM_030:32 0.642602917
33 fa_1_SUM_030:33 0.642602917
34 fa_1_SUM_030:34 0.321301459
35 fa_1_SUM_030:35 0.642602917
36 fa_1_SUM_030:36 0.642602917
37 fa_1_SUM_030:37 0.321301459
38 fa_1_SUM_030:38 0.642602917
39 fa_1_SUM_030:39 0.642602917
40 fa_1_SUM_030:40 0.321301459
41 fa_1_SUM_030:41 0.642602917
42 fa_1_SUM_030:42 0.642602917
43 fa_1_SUM_030:43 0.321301459
44 fa_1_SUM_030:44 0.642602917
45 fa_1_SUM_030:45 0.642602917
46 fa_1_SUM_030:46 0.321301459
47 fa_1_SUM_030:47 0.481952188
48 fa_1_SUM_030:48 0.642602917
49 fa_1_SUM_030:49 0.321301459
*RES
1 u0:SUM fa_1_SUM_030:1 0
2 fa_1_SUM_030:1 fa_1_SUM_030:2 275.908243
3 fa_1_SUM_030:2 fa_1_SUM_030:3 551.816485
4 fa_1_SUM_030:3 fa_1_SUM_030:4 551.816485
5 fa_1_SUM_030:4 u1:B 0
6 fa_1_SUM_030:2 fa_1_SUM_030:5 275.908243
7 fa_1_SUM_030:5 fa_1_SUM_030:6 551.816485
8 fa_1_SUM_030:6 fa_1_SUM_030:7 551.816485
9 fa_1_SUM_030:7 u2:B 0
10 fa_1_SUM_030:5 fa_1_SUM_030:8 275.908243
11 fa_1_SUM_030:8 fa_1_SUM_030:9 551.816485
12 fa_1_SUM_030:9 fa_1_SUM_030:10 551.816485
13 fa_1_SUM_030:10 u3:B 0
14 fa_1_SUM_030:8 fa_1_SUM_030:11 275.908243
15 fa_1_SUM_030:11 fa_1_SUM_030:12 551.816485
16 fa_1_SUM_030:12 fa_1_SUM_030:13 551.816485
17 fa_1_SUM_030:13 u4:B 0
18 fa_1_SUM_030:11 fa_1_SUM_030:14 275.908243
19 fa_1_SUM_030:14 fa_1_SUM_030:15 551.816485
20 fa_1_SUM_030:15 fa_1_SUM_030:16 551.816485
21 fa_1_SUM_030:16 u5:A 0
22 fa_1_SUM_030:14 fa_1_SUM_030:17 275.908243
23 fa_1_SUM_030:17 fa_1_SUM_030:18 551.816485
24 fa_1_SUM_030:18 fa_1_SUM_030:19 551.816485
25 fa_1_SUM_030:19 u6:A 0
26 fa_1_SUM_030:17 fa_1_SUM_030:20 275.908243
27 fa_1_SUM_030:20 fa_1_SUM_030:21 551.816485
28 fa_1_SUM_030:21 fa_1_SUM_030:22 551.816485
29 fa_1_SUM_030:22 u7:A 0
30 fa_1_SUM_030:20 fa_1_SUM_030:23 275.908243
31 fa_1_SUM_030:23 fa_1_SUM_030:24 551.816485
32 fa_1_SUM_030:24 fa_1_SUM_030:25 551.816485
33 fa_1_SUM_030:25 u8:A 0
34 fa_1_SUM_030:23 fa_1_SUM_030:26 275.908243
35 fa_1_SUM_030:26 fa_1_SUM_030:27 551.816485
36 fa_1_SUM_030:27 fa_1_SUM_030:28 551.816485
37 fa_1_SUM_030:28 u9:B 0
38 fa_1_SUM_030:26 fa_1_SUM_030:29 275.908243
39 fa_1_SUM_030:29 fa_1_SUM_030:30 551.816485
40 fa_1_SUM_030:30 fa_1_SUM_030:31 551.816485
41 fa_1_SUM_030:31 u10:B 0
42 fa_1_SUM_030:29 fa_1_SUM_030:32 275.908243
43 fa_1_SUM_030:32 fa_1_SUM_030:33 551.816485
44 fa_1_SUM_030:33 fa_1_SUM_030:34 551.816485
45 fa_1_SUM_030:34 u11:A 0
46 fa_1_SUM_030:32 fa_1_SUM_030:35 275.908243
47 fa_1_SUM_030:35 fa_1_SUM_030:36 551.816485
48 fa_1_SUM_030:36 fa_1_SUM_030:37 551.816485
49 fa_1_SUM_030:37 u12:C 0
50 fa_1_SUM_030:35 fa_1_SUM_030:38 275.908243
51 fa_1_SUM_030:38 fa_1_SUM_030:39 551.816485
52 fa_1_SUM_030:39 fa_1_SUM_030:40 551.816485
53 fa_1_SUM_030:40 u13:A 0
54 fa_1_SUM_030:38 fa_1_SUM_030:41 275.908243
55 fa_1_SUM_030:41 fa_1_SUM_030:42 551.816485
56 fa_1_SUM_030:42 fa_1_SUM_030:43 551.816485
57 fa_1_SUM_030:43 u14:B 0
58 fa_1_SUM_030:41 fa_1_SUM_030:44 275.908243
59 fa_1_SUM_030:44 fa_1_SUM_030:45 551.816485
60 fa_1_SUM_030:45 fa_1_SUM_030:46 551.816485
61 fa_1_SUM_030:46 u15:B 0
62 fa_1_SUM_030:44 fa_1_SUM_030:47 275.908243
63 fa_1_SUM_030:47 fa_1_SUM_030:48 551.816485
64 fa_1_SUM_030:48 fa_1_SUM_030:49 551.816485
65 fa_1_SUM_030:49 u16:A 0
*END
