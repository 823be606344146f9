// Written by abceff nets -seed 1
// Case net buf_1_X_004: buf_1 X driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_004"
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

*D_NET buf_1_X_004 35.3640754
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_004:1 0.384392124
2 buf_1_X_004:2 0.768784247
3 buf_1_X_004:3 0.768784247
4 buf_1_X_004:4 0.768784247
5 buf_1_X_004:5 0.768784247
6 buf_1_X_004:6 0.768784247
7 buf_1_X_004:7 0.768784247
8 buf_1_X_004:8 0.768784247
9 buf_1_X_004:9 0.768784247
10 buf_1_X_004:10 0.768784247
11 buf_1_X_004:11 0.768784247
12 buf_1_X_004:12 0.768784247
13 buf_1_X_004:13 0.768784247
14 buf_1_X_004:14 0.768784247
15 buf_1_X_004:15 0.768784247
16 buf_1_X_004:16 0.768784247
17 buf_1_X_004:17 0.768784247
18 buf_1_X_004:18 0.768784247
19 buf_1_X_004:19 0.768784247
20 buf_1_X_004:20 0.768784247
21 buf_1_X_004:21 0.768784247
22 buf_1_X_004:22 0.768784247
23 buf_1_X_004:23 0.768784247
24 buf_1_X_004:24 1.12114369
25 buf_1_X_004:25 0.73675157
26 buf_1_X_004:26 0.73675157
27 buf_1_X_004:27 0.73675157
28 buf_1_X_004:28 0.73675157
29 buf_1_X_004:29 0.73675157
30 buf_1_X_004:30 0.73675157
31 buf_1_X_004:31 0.73675157
32 buf_1_X_004:32 0.73675157
33 buf_1_X_004:33 0.73675157
34 buf_1_X_004:34 0.73675157
35 buf_1_X_004:35 0.73675157
36 buf_1_X_004:36 0.368375785
37 buf_1_X_004:37 0.73675157
38 buf_1_X_004:38 0.73675157
39 buf_1_X_004:39 0.73675157
40 buf_1_X_004:40 0.73675157
41 buf_1_X_004:41 0.73675157
42 buf_1_X_004:42 0.73675157
43 buf_1_X_004:43 0.73675157
44 buf_1_X_004:44 0.73675157
45 buf_1_X_004:45 0.73675157
46 buf_1_X_004:46 0.73675157
47 buf_1_X_004:47 0.73675157
48 buf_1_X_004:48 0.368375785
*RES
1 u0:X buf_1_X_004:1 0
2 buf_1_X_004:1 buf_1_X_004:2 8.81262285
3 buf_1_X_004:2 buf_1_X_004:3 8.81262285
4 buf_1_X_004:3 buf_1_X_004:4 8.81262285
5 buf_1_X_004:4 buf_1_X_004:5 8.81262285
6 buf_1_X_004:5 buf_1_X_004:6 8.81262285
7 buf_1_X_004:6 buf_1_X_004:7 8.81262285
8 buf_1_X_004:7 buf_1_X_004:8 8.81262285
9 buf_1_X_004:8 buf_1_X_004:9 8.81262285
10 buf_1_X_004:9 buf_1_X_004:10 8.81262285
11 buf_1_X_004:10 buf_1_X_004:11 8.81262285
12 buf_1_X_004:11 buf_1_X_004:12 8.81262285
13 buf_1_X_004:12 buf_1_X_004:13 8.81262285
14 buf_1_X_004:13 buf_1_X_004:14 8.81262285
15 buf_1_X_004:14 buf_1_X_004:15 8.81262285
16 buf_1_X_004:15 buf_1_X_004:16 8.81262285
17 buf_1_X_004:16 buf_1_X_004:17 8.81262285
18 buf_1_X_004:17 buf_1_X_004:18 8.81262285
19 buf_1_X_004:18 buf_1_X_004:19 8.81262285
20 buf_1_X_004:19 buf_1_X_004:20 8.81262285
21 buf_1_X_004:20 buf_1_X_004:21 8.81262285
22 buf_1_X_004:21 buf_1_X_004:22 8.81262285
23 buf_1_X_004:22 buf_1_X_004:23 8.81262285
24 buf_1_X_004:23 buf_1_X_004:24 8.81262285
25 buf_1_X_004:24 buf_1_X_004:25 8.44543023
26 buf_1_X_004:25 buf_1_X_004:26 8.44543023
27 buf_1_X_004:26 buf_1_X_004:27 8.44543023
28 buf_1_X_004:27 buf_1_X_004:28 8.44543023
29 buf_1_X_004:28 buf_1_X_004:29 8.44543023
30 buf_1_X_004:29 buf_1_X_004:30 8.44543023
31 buf_1_X_004:30 buf_1_X_004:31 8.44543023
32 buf_1_X_004:31 buf_1_X_004:32 8.44543023
33 buf_1_X_004:32 buf_1_X_004:33 8.44543023
34 buf_1_X_004:33 buf_1_X_004:34 8.44543023
35 buf_1_X_004:34 buf_1_X_004:35 8.44543023
36 buf_1_X_004:35 buf_1_X_004:36 8.44543023
37 buf_1_X_004:36 u1:A 0
38 buf_1_X_004:24 buf_1_X_004:37 8.44543023
39 buf_1_X_004:37 buf_1_X_004:38 8.44543023
40 buf_1_X_004:38 buf_1_X_004:39 8.44543023
41 buf_1_X_004:39 buf_1_X_004:40 8.44543023
42 buf_1_X_004:40 buf_1_X_004:41 8.44543023
43 buf_1_X_004:41 buf_1_X_004:42 8.44543023
44 buf_1_X_004:42 buf_1_X_004:43 8.44543023
45 buf_1_X_004:43 buf_1_X_004:44 8.44543023
46 buf_1_X_004:44 buf_1_X_004:45 8.44543023
47 buf_1_X_004:45 buf_1_X_004:46 8.44543023
48 buf_1_X_004:46 buf_1_X_004:47 8.44543023
49 buf_1_X_004:47 buf_1_X_004:48 8.44543023
50 buf_1_X_004:48 u2:A 0
*END
