// Written by abceff nets -seed 1
// Case net mux2i_4_Y_004: mux2i_4 Y driving a comb of fanout 3 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_004"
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

*D_NET mux2i_4_Y_004 38.4744206
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_004:1 0.407136726
2 mux2i_4_Y_004:2 0.814273452
3 mux2i_4_Y_004:3 0.814273452
4 mux2i_4_Y_004:4 0.814273452
5 mux2i_4_Y_004:5 0.814273452
6 mux2i_4_Y_004:6 0.814273452
7 mux2i_4_Y_004:7 0.814273452
8 mux2i_4_Y_004:8 0.814273452
9 mux2i_4_Y_004:9 0.814273452
10 mux2i_4_Y_004:10 1.20686958
11 mux2i_4_Y_004:11 0.785192258
12 mux2i_4_Y_004:12 0.785192258
13 mux2i_4_Y_004:13 0.785192258
14 mux2i_4_Y_004:14 0.785192258
15 mux2i_4_Y_004:15 0.785192258
16 mux2i_4_Y_004:16 0.785192258
17 mux2i_4_Y_004:17 0.392596129
18 mux2i_4_Y_004:18 0.814273452
19 mux2i_4_Y_004:19 0.814273452
20 mux2i_4_Y_004:20 0.814273452
21 mux2i_4_Y_004:21 0.814273452
22 mux2i_4_Y_004:22 0.814273452
23 mux2i_4_Y_004:23 0.814273452
24 mux2i_4_Y_004:24 0.814273452
25 mux2i_4_Y_004:25 0.814273452
26 mux2i_4_Y_004:26 1.20686958
27 mux2i_4_Y_004:27 0.785192258
28 mux2i_4_Y_004:28 0.785192258
29 mux2i_4_Y_004:29 0.785192258
30 mux2i_4_Y_004:30 0.785192258
31 mux2i_4_Y_004:31 0.785192258
32 mux2i_4_Y_004:32 0.785192258
33 mux2i_4_Y_004:33 0.392596129
34 mux2i_4_Y_004:34 0.814273452
35 mux2i_4_Y_004:35 0.814273452
36 mux2i_4_Y_004:36 0.814273452
37 mux2i_4_Y_004:37 0.814273452
38 mux2i_4_Y_004:38 0.814273452
39 mux2i_4_Y_004:39 0.814273452
40 mux2i_4_Y_004:40 0.814273452
41 mux2i_4_Y_004:41 0.814273452
42 mux2i_4_Y_004:42 0.799732855
43 mux2i_4_Y_004:43 0.785192258
44 mux2i_4_Y_004:44 0.785192258
45 mux2i_4_Y_004:45 0.785192258
46 mux2i_4_Y_004:46 0.785192258
47 mux2i_4_Y_004:47 0.785192258
48 mux2i_4_Y_004:48 0.785192258
49 mux2i_4_Y_004:49 0.392596129
*RES
1 u0:Y mux2i_4_Y_004:1 0
2 mux2i_4_Y_004:1 mux2i_4_Y_004:2 8.57923456
3 mux2i_4_Y_004:2 mux2i_4_Y_004:3 8.57923456
4 mux2i_4_Y_004:3 mux2i_4_Y_004:4 8.57923456
5 mux2i_4_Y_004:4 mux2i_4_Y_004:5 8.57923456
6 mux2i_4_Y_004:5 mux2i_4_Y_004:6 8.57923456
7 mux2i_4_Y_004:6 mux2i_4_Y_004:7 8.57923456
8 mux2i_4_Y_004:7 mux2i_4_Y_004:8 8.57923456
9 mux2i_4_Y_004:8 mux2i_4_Y_004:9 8.57923456
10 mux2i_4_Y_004:9 mux2i_4_Y_004:10 8.57923456
11 mux2i_4_Y_004:10 mux2i_4_Y_004:11 8.27283332
12 mux2i_4_Y_004:11 mux2i_4_Y_004:12 8.27283332
13 mux2i_4_Y_004:12 mux2i_4_Y_004:13 8.27283332
14 mux2i_4_Y_004:13 mux2i_4_Y_004:14 8.27283332
15 mux2i_4_Y_004:14 mux2i_4_Y_004:15 8.27283332
16 mux2i_4_Y_004:15 mux2i_4_Y_004:16 8.27283332
17 mux2i_4_Y_004:16 mux2i_4_Y_004:17 8.27283332
18 mux2i_4_Y_004:17 u1:A 0
19 mux2i_4_Y_004:10 mux2i_4_Y_004:18 8.57923456
20 mux2i_4_Y_004:18 mux2i_4_Y_004:19 8.57923456
21 mux2i_4_Y_004:19 mux2i_4_Y_004:20 8.57923456
22 mux2i_4_Y_004:20 mux2i_4_Y_004:21 8.57923456
23 mux2i_4_Y_004:21 mux2i_4_Y_004:22 8.57923456
24 mux2i_4_Y_004:22 mux2i_4_Y_004:23 8.57923456
25 mux2i_4_Y_004:23 mux2i_4_Y_004:24 8.57923456
26 mux2i_4_Y_004:24 mux2i_4_Y_004:25 8.57923456
27 mux2i_4_Y_004:25 mux2i_4_Y_004:26 8.57923456
28 mux2i_4_Y_004:26 mux2i_4_Y_004:27 8.27283332
29 mux2i_4_Y_004:27 mux2i_4_Y_004:28 8.27283332
30 mux2i_4_Y_004:28 mux2i_4_Y_004:29 8.27283332
31 mux2i_4_Y_004:29 mux2i_4_Y_004:30 8.27283332
32 mux2i_4_Y_004:30 mux2i_4_Y_004:31 8.27283332
33 mux2i_4_Y_004:31 mux2i_4_Y_004:32 8.27283332
34 mux2i_4_Y_004:32 mux2i_4_Y_004:33 8.27283332
35 mux2i_4_Y_004:33 u2:B 0
36 mux2i_4_Y_004:26 mux2i_4_Y_004:34 8.57923456
37 mux2i_4_Y_004:34 mux2i_4_Y_004:35 8.57923456
38 mux2i_4_Y_004:35 mux2i_4_Y_004:36 8.57923456
39 mux2i_4_Y_004:36 mux2i_4_Y_004:37 8.57923456
40 mux2i_4_Y_004:37 mux2i_4_Y_004:38 8.57923456
41 mux2i_4_Y_004:38 mux2i_4_Y_004:39 8.57923456
42 mux2i_4_Y_004:39 mux2i_4_Y_004:40 8.57923456
43 mux2i_4_Y_004:40 mux2i_4_Y_004:41 8.57923456
44 mux2i_4_Y_004:41 mux2i_4_Y_004:42 8.57923456
45 mux2i_4_Y_004:42 mux2i_4_Y_004:43 8.27283332
46 mux2i_4_Y_004:43 mux2i_4_Y_004:44 8.27283332
47 mux2i_4_Y_004:44 mux2i_4_Y_004:45 8.27283332
48 mux2i_4_Y_004:45 mux2i_4_Y_004:46 8.27283332
49 mux2i_4_Y_004:46 mux2i_4_Y_004:47 8.27283332
50 mux2i_4_Y_004:47 mux2i_4_Y_004:48 8.27283332
51 mux2i_4_Y_004:48 mux2i_4_Y_004:49 8.27283332
52 mux2i_4_Y_004:49 u3:A 0
*END
