// Written by abceff nets -seed 1
// Case net xnor2_1_Y_011: xnor2_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_011"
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

*D_NET xnor2_1_Y_011 53.4803449
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_011:1 0.424447182
2 xnor2_1_Y_011:2 0.848894364
3 xnor2_1_Y_011:3 0.848894364
4 xnor2_1_Y_011:4 0.848894364
5 xnor2_1_Y_011:5 0.848894364
6 xnor2_1_Y_011:6 0.848894364
7 xnor2_1_Y_011:7 0.848894364
8 xnor2_1_Y_011:8 0.848894364
9 xnor2_1_Y_011:9 0.848894364
10 xnor2_1_Y_011:10 0.848894364
11 xnor2_1_Y_011:11 0.848894364
12 xnor2_1_Y_011:12 0.848894364
13 xnor2_1_Y_011:13 0.848894364
14 xnor2_1_Y_011:14 0.848894364
15 xnor2_1_Y_011:15 0.848894364
16 xnor2_1_Y_011:16 0.848894364
17 xnor2_1_Y_011:17 0.848894364
18 xnor2_1_Y_011:18 0.848894364
19 xnor2_1_Y_011:19 0.848894364
20 xnor2_1_Y_011:20 0.848894364
21 xnor2_1_Y_011:21 0.848894364
22 xnor2_1_Y_011:22 1.25404849
23 xnor2_1_Y_011:23 0.810308257
24 xnor2_1_Y_011:24 0.810308257
25 xnor2_1_Y_011:25 0.810308257
26 xnor2_1_Y_011:26 0.810308257
27 xnor2_1_Y_011:27 0.810308257
28 xnor2_1_Y_011:28 0.810308257
29 xnor2_1_Y_011:29 0.810308257
30 xnor2_1_Y_011:30 0.810308257
31 xnor2_1_Y_011:31 0.810308257
32 xnor2_1_Y_011:32 0.810308257
33 xnor2_1_Y_011:33 0.405154128
34 xnor2_1_Y_011:34 0.848894364
35 xnor2_1_Y_011:35 0.848894364
36 xnor2_1_Y_011:36 0.848894364
37 xnor2_1_Y_011:37 0.848894364
38 xnor2_1_Y_011:38 0.848894364
39 xnor2_1_Y_011:39 0.848894364
40 xnor2_1_Y_011:40 0.848894364
41 xnor2_1_Y_011:41 0.848894364
42 xnor2_1_Y_011:42 0.848894364
43 xnor2_1_Y_011:43 0.848894364
44 xnor2_1_Y_011:44 0.848894364
45 xnor2_1_Y_011:45 0.848894364
46 xnor2_1_Y_011:46 0.848894364
47 xnor2_1_Y_011:47 0.848894364
48 xnor2_1_Y_011:48 0.848894364
49 xnor2_1_Y_011:49 0.848894364
50 xnor2_1_Y_011:50 0.848894364
51 xnor2_1_Y_011:51 0.848894364
52 xnor2_1_Y_011:52 0.848894364
53 xnor2_1_Y_011:53 0.848894364
54 xnor2_1_Y_011:54 0.82960131
55 xnor2_1_Y_011:55 0.810308257
56 xnor2_1_Y_011:56 0.810308257
57 xnor2_1_Y_011:57 0.810308257
58 xnor2_1_Y_011:58 0.810308257
59 xnor2_1_Y_011:59 0.810308257
60 xnor2_1_Y_011:60 0.810308257
61 xnor2_1_Y_011:61 0.810308257
62 xnor2_1_Y_011:62 0.810308257
63 xnor2_1_Y_011:63 0.810308257
64 xnor2_1_Y_011:64 0.810308257
65 xnor2_1_Y_011:65 0.405154128
*RES
1 u0:Y xnor2_1_Y_011:1 0
2 xnor2_1_Y_011:1 xnor2_1_Y_011:2 728.96324
3 xnor2_1_Y_011:2 xnor2_1_Y_011:3 728.96324
4 xnor2_1_Y_011:3 xnor2_1_Y_011:4 728.96324
5 xnor2_1_Y_011:4 xnor2_1_Y_011:5 728.96324
6 xnor2_1_Y_011:5 xnor2_1_Y_011:6 728.96324
7 xnor2_1_Y_011:6 xnor2_1_Y_011:7 728.96324
8 xnor2_1_Y_011:7 xnor2_1_Y_011:8 728.96324
9 xnor2_1_Y_011:8 xnor2_1_Y_011:9 728.96324
10 xnor2_1_Y_011:9 xnor2_1_Y_011:10 728.96324
11 xnor2_1_Y_011:10 xnor2_1_Y_011:11 728.96324
12 xnor2_1_Y_011:11 xnor2_1_Y_011:12 728.96324
13 xnor2_1_Y_011:12 xnor2_1_Y_011:13 728.96324
14 xnor2_1_Y_011:13 xnor2_1_Y_011:14 728.96324
15 xnor2_1_Y_011:14 xnor2_1_Y_011:15 728.96324
16 xnor2_1_Y_011:15 xnor2_1_Y_011:16 728.96324
17 xnor2_1_Y_011:16 xnor2_1_Y_011:17 728.96324
18 xnor2_1_Y_011:17 xnor2_1_Y_011:18 728.96324
19 xnor2_1_Y_011:18 xnor2_1_Y_011:19 728.96324
20 xnor2_1_Y_011:19 xnor2_1_Y_011:20 728.96324
21 xnor2_1_Y_011:20 xnor2_1_Y_011:21 728.96324
22 xnor2_1_Y_011:21 xnor2_1_Y_011:22 728.96324
23 xnor2_1_Y_011:22 xnor2_1_Y_011:23 695.828547
24 xnor2_1_Y_011:23 xnor2_1_Y_011:24 695.828547
25 xnor2_1_Y_011:24 xnor2_1_Y_011:25 695.828547
26 xnor2_1_Y_011:25 xnor2_1_Y_011:26 695.828547
27 xnor2_1_Y_011:26 xnor2_1_Y_011:27 695.828547
28 xnor2_1_Y_011:27 xnor2_1_Y_011:28 695.828547
29 xnor2_1_Y_011:28 xnor2_1_Y_011:29 695.828547
30 xnor2_1_Y_011:29 xnor2_1_Y_011:30 695.828547
31 xnor2_1_Y_011:30 xnor2_1_Y_011:31 695.828547
32 xnor2_1_Y_011:31 xnor2_1_Y_011:32 695.828547
33 xnor2_1_Y_011:32 xnor2_1_Y_011:33 695.828547
34 xnor2_1_Y_011:33 u1:B 0
35 xnor2_1_Y_011:22 xnor2_1_Y_011:34 728.96324
36 xnor2_1_Y_011:34 xnor2_1_Y_011:35 728.96324
37 xnor2_1_Y_011:35 xnor2_1_Y_011:36 728.96324
38 xnor2_1_Y_011:36 xnor2_1_Y_011:37 728.96324
39 xnor2_1_Y_011:37 xnor2_1_Y_011:38 728.96324
40 xnor2_1_Y_011:38 xnor2_1_Y_011:39 728.96324
41 xnor2_1_Y_011:39 xnor2_1_Y_011:40 728.96324
42 xnor2_1_Y_011:40 xnor2_1_Y_011:41 728.96324
43 xnor2_1_Y_011:41 xnor2_1_Y_011:42 728.96324
44 xnor2_1_Y_011:42 xnor2_1_Y_011:43 728.96324
45 xnor2_1_Y_011:43 xnor2_1_Y_011:44 728.96324
46 xnor2_1_Y_011:44 xnor2_1_Y_011:45 728.96324
47 xnor2_1_Y_011:45 xnor2_1_Y_011:46 728.96324
48 xnor2_1_Y_011:46 xnor2_1_Y_011:47 728.96324
49 xnor2_1_Y_011:47 xnor2_1_Y_011:48 728.96324
50 xnor2_1_Y_011:48 xnor2_1_Y_011:49 728.96324
51 xnor2_1_Y_011:49 xnor2_1_Y_011:50 728.96324
52 xnor2_1_Y_011:50 xnor2_1_Y_011:51 728.96324
53 xnor2_1_Y_011:51 xnor2_1_Y_011:52 728.96324
54 xnor2_1_Y_011:52 xnor2_1_Y_011:53 728.96324
55 xnor2_1_Y_011:53 xnor2_1_Y_011:54 728.96324
56 xnor2_1_Y_011:54 xnor2_1_Y_011:55 695.828547
57 xnor2_1_Y_011:55 xnor2_1_Y_011:56 695.828547
58 xnor2_1_Y_011:56 xnor2_1_Y_011:57 695.828547
59 xnor2_1_Y_011:57 xnor2_1_Y_011:58 695.828547
60 xnor2_1_Y_011:58 xnor2_1_Y_011:59 695.828547
61 xnor2_1_Y_011:59 xnor2_1_Y_011:60 695.828547
62 xnor2_1_Y_011:60 xnor2_1_Y_011:61 695.828547
63 xnor2_1_Y_011:61 xnor2_1_Y_011:62 695.828547
64 xnor2_1_Y_011:62 xnor2_1_Y_011:63 695.828547
65 xnor2_1_Y_011:63 xnor2_1_Y_011:64 695.828547
66 xnor2_1_Y_011:64 xnor2_1_Y_011:65 695.828547
67 xnor2_1_Y_011:65 u2:B 0
*END
