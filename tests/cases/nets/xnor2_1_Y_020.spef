// Written by abceff nets -seed 1
// Case net xnor2_1_Y_020: xnor2_1 Y driving a htree of fanout 1 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_020"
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

*D_NET xnor2_1_Y_020 37.7567293
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_020:1 0.419519214
2 xnor2_1_Y_020:2 0.839038429
3 xnor2_1_Y_020:3 0.839038429
4 xnor2_1_Y_020:4 0.839038429
5 xnor2_1_Y_020:5 0.839038429
6 xnor2_1_Y_020:6 0.839038429
7 xnor2_1_Y_020:7 0.839038429
8 xnor2_1_Y_020:8 0.839038429
9 xnor2_1_Y_020:9 0.839038429
10 xnor2_1_Y_020:10 0.839038429
11 xnor2_1_Y_020:11 0.839038429
12 xnor2_1_Y_020:12 0.839038429
13 xnor2_1_Y_020:13 0.839038429
14 xnor2_1_Y_020:14 0.839038429
15 xnor2_1_Y_020:15 0.839038429
16 xnor2_1_Y_020:16 0.839038429
17 xnor2_1_Y_020:17 0.839038429
18 xnor2_1_Y_020:18 0.839038429
19 xnor2_1_Y_020:19 0.839038429
20 xnor2_1_Y_020:20 0.839038429
21 xnor2_1_Y_020:21 0.839038429
22 xnor2_1_Y_020:22 0.839038429
23 xnor2_1_Y_020:23 0.839038429
24 xnor2_1_Y_020:24 0.839038429
25 xnor2_1_Y_020:25 0.839038429
26 xnor2_1_Y_020:26 0.839038429
27 xnor2_1_Y_020:27 0.839038429
28 xnor2_1_Y_020:28 0.839038429
29 xnor2_1_Y_020:29 0.839038429
30 xnor2_1_Y_020:30 0.839038429
31 xnor2_1_Y_020:31 0.839038429
32 xnor2_1_Y_020:32 0.839038429
33 xnor2_1_Y_020:33 0.839038429
34 xnor2_1_Y_020:34 0.839038429
35 xnor2_1_Y_020:35 0.839038429
36 xnor2_1_Y_020:36 0.839038429
37 xnor2_1_Y_020:37 0.839038429
38 xnor2_1_Y_020:38 0.839038429
39 xnor2_1_Y_020:39 0.839038429
40 xnor2_1_Y_020:40 0.839038429
41 xnor2_1_Y_020:41 0.839038429
42 xnor2_1_Y_020:42 0.839038429
43 xnor2_1_Y_020:43 0.839038429
44 xnor2_1_Y_020:44 0.839038429
45 xnor2_1_Y_020:45 0.839038429
46 xnor2_1_Y_020:46 0.419519214
*RES
1 u0:Y xnor2_1_Y_020:1 0
2 xnor2_1_Y_020:1 xnor2_1_Y_020:2 8.84015985
3 xnor2_1_Y_020:2 xnor2_1_Y_020:3 8.84015985
4 xnor2_1_Y_020:3 xnor2_1_Y_020:4 8.84015985
5 xnor2_1_Y_020:4 xnor2_1_Y_020:5 8.84015985
6 xnor2_1_Y_020:5 xnor2_1_Y_020:6 8.84015985
7 xnor2_1_Y_020:6 xnor2_1_Y_020:7 8.84015985
8 xnor2_1_Y_020:7 xnor2_1_Y_020:8 8.84015985
9 xnor2_1_Y_020:8 xnor2_1_Y_020:9 8.84015985
10 xnor2_1_Y_020:9 xnor2_1_Y_020:10 8.84015985
11 xnor2_1_Y_020:10 xnor2_1_Y_020:11 8.84015985
12 xnor2_1_Y_020:11 xnor2_1_Y_020:12 8.84015985
13 xnor2_1_Y_020:12 xnor2_1_Y_020:13 8.84015985
14 xnor2_1_Y_020:13 xnor2_1_Y_020:14 8.84015985
15 xnor2_1_Y_020:14 xnor2_1_Y_020:15 8.84015985
16 xnor2_1_Y_020:15 xnor2_1_Y_020:16 8.84015985
17 xnor2_1_Y_020:16 xnor2_1_Y_020:17 8.84015985
18 xnor2_1_Y_020:17 xnor2_1_Y_020:18 8.84015985
19 xnor2_1_Y_020:18 xnor2_1_Y_020:19 8.84015985
20 xnor2_1_Y_020:19 xnor2_1_Y_020:20 8.84015985
21 xnor2_1_Y_020:20 xnor2_1_Y_020:21 8.84015985
22 xnor2_1_Y_020:21 xnor2_1_Y_020:22 8.84015985
23 xnor2_1_Y_020:22 xnor2_1_Y_020:23 8.84015985
24 xnor2_1_Y_020:23 xnor2_1_Y_020:24 8.84015985
25 xnor2_1_Y_020:24 xnor2_1_Y_020:25 8.84015985
26 xnor2_1_Y_020:25 xnor2_1_Y_020:26 8.84015985
27 xnor2_1_Y_020:26 xnor2_1_Y_020:27 8.84015985
28 xnor2_1_Y_020:27 xnor2_1_Y_020:28 8.84015985
29 xnor2_1_Y_020:28 xnor2_1_Y_020:29 8.84015985
30 xnor2_1_Y_020:29 xnor2_1_Y_020:30 8.84015985
31 xnor2_1_Y_020:30 xnor2_1_Y_020:31 8.84015985
32 xnor2_1_Y_020:31 xnor2_1_Y_020:32 8.84015985
33 xnor2_1_Y_020:32 xnor2_1_Y_020:33 8.84015985
34 xnor2_1_Y_020:33 xnor2_1_Y_020:34 8.84015985
35 xnor2_1_Y_020:34 xnor2_1_Y_020:35 8.84015985
36 xnor2_1_Y_020:35 xnor2_1_Y_020:36 8.84015985
37 xnor2_1_Y_020:36 xnor2_1_Y_020:37 8.84015985
38 xnor2_1_Y_020:37 xnor2_1_Y_020:38 8.84015985
39 xnor2_1_Y_020:38 xnor2_1_Y_020:39 8.84015985
40 xnor2_1_Y_020:39 xnor2_1_Y_020:40 8.84015985
41 xnor2_1_Y_020:40 xnor2_1_Y_020:41 8.84015985
42 xnor2_1_Y_020:41 xnor2_1_Y_020:42 8.84015985
43 xnor2_1_Y_020:42 xnor2_1_Y_020:43 8.84015985
44 xnor2_1_Y_020:43 xnor2_1_Y_020:44 8.84015985
45 xnor2_1_Y_020:44 xnor2_1_Y_020:45 8.84015985
46 xnor2_1_Y_020:45 xnor2_1_Y_020:46 8.84015985
47 xnor2_1_Y_020:46 u1:B 0
*END
