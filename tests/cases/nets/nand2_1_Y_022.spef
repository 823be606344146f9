// Written by abceff nets -seed 1
// Case net nand2_1_Y_022: nand2_1 Y driving a htree of fanout 16 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_022"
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

*D_NET nand2_1_Y_022 28.7177252
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1
*I u5:A I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__xnor2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:B I *D sky130_fd_sc_hd__nand2_1
*I u10:B I *D sky130_fd_sc_hd__xnor2_1
*I u11:A I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__xnor2_1
*I u13:B I *D sky130_fd_sc_hd__xnor2_1
*I u14:A I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__nand2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_022:1 0.358971565
2 nand2_1_Y_022:2 0.717943131
3 nand2_1_Y_022:3 0.717943131
4 nand2_1_Y_022:4 0.717943131
5 nand2_1_Y_022:5 1.0769147
6 nand2_1_Y_022:6 0.717943131
7 nand2_1_Y_022:7 1.0769147
8 nand2_1_Y_022:8 0.717943131
9 nand2_1_Y_022:9 1.0769147
10 nand2_1_Y_022:10 1.0769147
11 nand2_1_Y_022:11 0.358971565
12 nand2_1_Y_022:12 0.358971565
13 nand2_1_Y_022:13 1.0769147
14 nand2_1_Y_022:14 0.358971565
15 nand2_1_Y_022:15 0.358971565
16 nand2_1_Y_022:16 0.717943131
17 nand2_1_Y_022:17 1.0769147
18 nand2_1_Y_022:18 1.0769147
19 nand2_1_Y_022:19 0.358971565
20 nand2_1_Y_022:20 0.358971565
21 nand2_1_Y_022:21 1.0769147
22 nand2_1_Y_022:22 0.358971565
23 nand2_1_Y_022:23 0.358971565
24 nand2_1_Y_022:24 0.717943131
25 nand2_1_Y_022:25 1.0769147
26 nand2_1_Y_022:26 0.717943131
27 nand2_1_Y_022:27 1.0769147
28 nand2_1_Y_022:28 1.0769147
29 nand2_1_Y_022:29 0.358971565
30 nand2_1_Y_022:30 0.358971565
31 nand2_1_Y_022:31 1.0769147
32 nand2_1_Y_022:32 0.358971565
33 nand2_1_Y_022:33 0.358971565
34 nand2_1_Y_022:34 0.717943131
35 nand2_1_Y_022:35 1.0769147
36 nand2_1_Y_022:36 1.0769147
37 nand2_1_Y_022:37 0.358971565
38 nand2_1_Y_022:38 0.358971565
39 nand2_1_Y_022:39 1.0769147
40 nand2_1_Y_022:40 0.358971565
41 nand2_1_Y_022:41 0.358971565
*RES
1 u0:Y nand2_1_Y_022:1 0
2 nand2_1_Y_022:1 nand2_1_Y_022:2 616.512693
3 nand2_1_Y_022:2 nand2_1_Y_022:3 616.512693
4 nand2_1_Y_022:3 nand2_1_Y_022:4 616.512693
5 nand2_1_Y_022:4 nand2_1_Y_022:5 616.512693
6 nand2_1_Y_022:5 nand2_1_Y_022:6 616.512693
7 nand2_1_Y_022:6 nand2_1_Y_022:7 616.512693
8 nand2_1_Y_022:7 nand2_1_Y_022:8 616.512693
9 nand2_1_Y_022:8 nand2_1_Y_022:9 616.512693
10 nand2_1_Y_022:9 nand2_1_Y_022:10 616.512693
11 nand2_1_Y_022:10 nand2_1_Y_022:11 616.512693
12 nand2_1_Y_022:11 u1:B 0
13 nand2_1_Y_022:10 nand2_1_Y_022:12 616.512693
14 nand2_1_Y_022:12 u2:A 0
15 nand2_1_Y_022:9 nand2_1_Y_022:13 616.512693
16 nand2_1_Y_022:13 nand2_1_Y_022:14 616.512693
17 nand2_1_Y_022:14 u3:B 0
18 nand2_1_Y_022:13 nand2_1_Y_022:15 616.512693
19 nand2_1_Y_022:15 u4:A 0
20 nand2_1_Y_022:7 nand2_1_Y_022:16 616.512693
21 nand2_1_Y_022:16 nand2_1_Y_022:17 616.512693
22 nand2_1_Y_022:17 nand2_1_Y_022:18 616.512693
23 nand2_1_Y_022:18 nand2_1_Y_022:19 616.512693
24 nand2_1_Y_022:19 u5:A 0
25 nand2_1_Y_022:18 nand2_1_Y_022:20 616.512693
26 nand2_1_Y_022:20 u6:B 0
27 nand2_1_Y_022:17 nand2_1_Y_022:21 616.512693
28 nand2_1_Y_022:21 nand2_1_Y_022:22 616.512693
29 nand2_1_Y_022:22 u7:B 0
30 nand2_1_Y_022:21 nand2_1_Y_022:23 616.512693
31 nand2_1_Y_022:23 u8:B 0
32 nand2_1_Y_022:5 nand2_1_Y_022:24 616.512693
33 nand2_1_Y_022:24 nand2_1_Y_022:25 616.512693
34 nand2_1_Y_022:25 nand2_1_Y_022:26 616.512693
35 nand2_1_Y_022:26 nand2_1_Y_022:27 616.512693
36 nand2_1_Y_022:27 nand2_1_Y_022:28 616.512693
37 nand2_1_Y_022:28 nand2_1_Y_022:29 616.512693
38 nand2_1_Y_022:29 u9:B 0
39 nand2_1_Y_022:28 nand2_1_Y_022:30 616.512693
40 nand2_1_Y_022:30 u10:B 0
41 nand2_1_Y_022:27 nand2_1_Y_022:31 616.512693
42 nand2_1_Y_022:31 nand2_1_Y_022:32 616.512693
43 nand2_1_Y_022:32 u11:A 0
44 nand2_1_Y_022:31 nand2_1_Y_022:33 616.512693
45 nand2_1_Y_022:33 u12:A 0
46 nand2_1_Y_022:25 nand2_1_Y_022:34 616.512693
47 nand2_1_Y_022:34 nand2_1_Y_022:35 616.512693
48 nand2_1_Y_022:35 nand2_1_Y_022:36 616.512693
49 nand2_1_Y_022:36 nand2_1_Y_022:37 616.512693
50 nand2_1_Y_022:37 u13:B 0
51 nand2_1_Y_022:36 nand2_1_Y_022:38 616.512693
52 nand2_1_Y_022:38 u14:A 0
53 nand2_1_Y_022:35 nand2_1_Y_022:39 616.512693
54 nand2_1_Y_022:39 nand2_1_Y_022:40 616.512693
55 nand2_1_Y_022:40 u15:A 0
56 nand2_1_Y_022:39 nand2_1_Y_022:41 616.512693
57 nand2_1_Y_022:41 u16:B 0
*END
