// Written by abceff nets -seed 1
// Case net nand2_1_Y_022: nand2_1 Y driving a comb of fanout 16 in li1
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

*D_NET nand2_1_Y_022 25.1468609
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__xnor2_1
*I u6:B I *D sky130_fd_sc_hd__xnor2_1
*I u7:B I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*I u9:A I *D sky130_fd_sc_hd__xnor2_1
*I u10:A I *D sky130_fd_sc_hd__xnor2_1
*I u11:B I *D sky130_fd_sc_hd__xnor2_1
*I u12:A I *D sky130_fd_sc_hd__nand2_1
*I u13:A I *D sky130_fd_sc_hd__nand2_1
*I u14:B I *D sky130_fd_sc_hd__nand2_1
*I u15:A I *D sky130_fd_sc_hd__xnor2_1
*I u16:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_022:1 0.157167881
2 nand2_1_Y_022:2 0.628671524
3 nand2_1_Y_022:3 0.628671524
4 nand2_1_Y_022:4 0.314335762
5 nand2_1_Y_022:5 0.628671524
6 nand2_1_Y_022:6 0.628671524
7 nand2_1_Y_022:7 0.314335762
8 nand2_1_Y_022:8 0.628671524
9 nand2_1_Y_022:9 0.628671524
10 nand2_1_Y_022:10 0.314335762
11 nand2_1_Y_022:11 0.628671524
12 nand2_1_Y_022:12 0.628671524
13 nand2_1_Y_022:13 0.314335762
14 nand2_1_Y_022:14 0.628671524
15 nand2_1_Y_022:15 0.628671524
16 nand2_1_Y_022:16 0.314335762
17 nand2_1_Y_022:17 0.628671524
18 nand2_1_Y_022:18 0.628671524
19 nand2_1_Y_022:19 0.314335762
20 nand2_1_Y_022:20 0.628671524
21 nand2_1_Y_022:21 0.628671524
22 nand2_1_Y_022:22 0.314335762
23 nand2_1_Y_022:23 0.628671524
24 nand2_1_Y_022:24 0.628671524
25 nand2_1_Y_022:25 0.314335762
26 nand2_1_Y_022:26 0.628671524
27 nand2_1_Y_022:27 0.628671524
28 nand2_1_Y_022:28 0.314335762
29 nand2_1_Y_022:29 0.628671524
30 nand2_1_Y_022:30 0.628671524
31 nand2_1_Y_022:31 0.314335762
32 nand2_1_Y_022:32 0.628671524
33 nand2_1_Y_022:33 0.628671524
34 nand2_1_Y_022:34 0.314335762
35 nand2_1_Y_022:35 0.628671524
36 nand2_1_Y_022:36 0.628671524
37 nand2_1_Y_022:37 0.314335762
38 nand2_1_Y_022:38 0.628671524
39 nand2_1_Y_022:39 0.628671524
40 nand2_1_Y_022:40 0.314335762
41 nand2_1_Y_022:41 0.628671524
42 nand2_1_Y_022:42 0.628671524
43 nand2_1_Y_022:43 0.314335762
44 nand2_1_Y_022:44 0.628671524
45 nand2_1_Y_022:45 0.628671524
46 nand2_1_Y_022:46 0.314335762
47 nand2_1_Y_022:47 0.471503643
48 nand2_1_Y_022:48 0.628671524
49 nand2_1_Y_022:49 0.314335762
*RES
1 u0:Y nand2_1_Y_022:1 0
2 nand2_1_Y_022:1 nand2_1_Y_022:2 269.926654
3 nand2_1_Y_022:2 nand2_1_Y_022:3 539.853308
4 nand2_1_Y_022:3 nand2_1_Y_022:4 539.853308
5 nand2_1_Y_022:4 u1:B 0
6 nand2_1_Y_022:2 nand2_1_Y_022:5 269.926654
7 nand2_1_Y_022:5 nand2_1_Y_022:6 539.853308
8 nand2_1_Y_022:6 nand2_1_Y_022:7 539.853308
9 nand2_1_Y_022:7 u2:A 0
10 nand2_1_Y_022:5 nand2_1_Y_022:8 269.926654
11 nand2_1_Y_022:8 nand2_1_Y_022:9 539.853308
12 nand2_1_Y_022:9 nand2_1_Y_022:10 539.853308
13 nand2_1_Y_022:10 u3:A 0
14 nand2_1_Y_022:8 nand2_1_Y_022:11 269.926654
15 nand2_1_Y_022:11 nand2_1_Y_022:12 539.853308
16 nand2_1_Y_022:12 nand2_1_Y_022:13 539.853308
17 nand2_1_Y_022:13 u4:B 0
18 nand2_1_Y_022:11 nand2_1_Y_022:14 269.926654
19 nand2_1_Y_022:14 nand2_1_Y_022:15 539.853308
20 nand2_1_Y_022:15 nand2_1_Y_022:16 539.853308
21 nand2_1_Y_022:16 u5:B 0
22 nand2_1_Y_022:14 nand2_1_Y_022:17 269.926654
23 nand2_1_Y_022:17 nand2_1_Y_022:18 539.853308
24 nand2_1_Y_022:18 nand2_1_Y_022:19 539.853308
25 nand2_1_Y_022:19 u6:B 0
26 nand2_1_Y_022:17 nand2_1_Y_022:20 269.926654
27 nand2_1_Y_022:20 nand2_1_Y_022:21 539.853308
28 nand2_1_Y_022:21 nand2_1_Y_022:22 539.853308
29 nand2_1_Y_022:22 u7:B 0
30 nand2_1_Y_022:20 nand2_1_Y_022:23 269.926654
31 nand2_1_Y_022:23 nand2_1_Y_022:24 539.853308
32 nand2_1_Y_022:24 nand2_1_Y_022:25 539.853308
33 nand2_1_Y_022:25 u8:B 0
34 nand2_1_Y_022:23 nand2_1_Y_022:26 269.926654
35 nand2_1_Y_022:26 nand2_1_Y_022:27 539.853308
36 nand2_1_Y_022:27 nand2_1_Y_022:28 539.853308
37 nand2_1_Y_022:28 u9:A 0
38 nand2_1_Y_022:26 nand2_1_Y_022:29 269.926654
39 nand2_1_Y_022:29 nand2_1_Y_022:30 539.853308
40 nand2_1_Y_022:30 nand2_1_Y_022:31 539.853308
41 nand2_1_Y_022:31 u10:A 0
42 nand2_1_Y_022:29 nand2_1_Y_022:32 269.926654
43 nand2_1_Y_022:32 nand2_1_Y_022:33 539.853308
44 nand2_1_Y_022:33 nand2_1_Y_022:34 539.853308
45 nand2_1_Y_022:34 u11:B 0
46 nand2_1_Y_022:32 nand2_1_Y_022:35 269.926654
47 nand2_1_Y_022:35 nand2_1_Y_022:36 539.853308
48 nand2_1_Y_022:36 nand2_1_Y_022:37 539.853308
49 nand2_1_Y_022:37 u12:A 0
50 nand2_1_Y_022:35 nand2_1_Y_022:38 269.926654
51 nand2_1_Y_022:38 nand2_1_Y_022:39 539.853308
52 nand2_1_Y_022:39 nand2_1_Y_022:40 539.853308
53 nand2_1_Y_022:40 u13:A 0
54 nand2_1_Y_022:38 nand2_1_Y_022:41 269.926654
55 nand2_1_Y_022:41 nand2_1_Y_022:42 539.853308
56 nand2_1_Y_022:42 nand2_1_Y_022:43 539.853308
57 nand2_1_Y_022:43 u14:B 0
58 nand2_1_Y_022:41 nand2_1_Y_022:44 269.926654
59 nand2_1_Y_022:44 nand2_1_Y_022:45 539.853308
60 nand2_1_Y_022:45 nand2_1_Y_022:46 539.853308
61 nand2_1_Y_022:46 u15:A 0
62 nand2_1_Y_022:44 nand2_1_Y_022:47 269.926654
63 nand2_1_Y_022:47 nand2_1_Y_022:48 539.853308
64 nand2_1_Y_022:48 nand2_1_Y_022:49 539.853308
65 nand2_1_Y_022:49 u16:B 0
*END
