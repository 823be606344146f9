// Written by abceff nets -seed 1
// Case net buf_1_X_022: buf_1 X driving a star of fanout 8 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_022"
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

*D_NET buf_1_X_022 35.9059692
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*I u6:A I *D sky130_fd_sc_hd__xnor2_1
*I u7:A I *D sky130_fd_sc_hd__nand2_1
*I u8:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_022:1 2.9921641
2 buf_1_X_022:2 0.748041026
3 buf_1_X_022:3 0.748041026
4 buf_1_X_022:4 0.748041026
5 buf_1_X_022:5 0.748041026
6 buf_1_X_022:6 0.748041026
7 buf_1_X_022:7 0.374020513
8 buf_1_X_022:8 0.748041026
9 buf_1_X_022:9 0.748041026
10 buf_1_X_022:10 0.748041026
11 buf_1_X_022:11 0.748041026
12 buf_1_X_022:12 0.748041026
13 buf_1_X_022:13 0.374020513
14 buf_1_X_022:14 0.748041026
15 buf_1_X_022:15 0.748041026
16 buf_1_X_022:16 0.748041026
17 buf_1_X_022:17 0.748041026
18 buf_1_X_022:18 0.748041026
19 buf_1_X_022:19 0.374020513
20 buf_1_X_022:20 0.748041026
21 buf_1_X_022:21 0.748041026
22 buf_1_X_022:22 0.748041026
23 buf_1_X_022:23 0.748041026
24 buf_1_X_022:24 0.748041026
25 buf_1_X_022:25 0.374020513
26 buf_1_X_022:26 0.748041026
27 buf_1_X_022:27 0.748041026
28 buf_1_X_022:28 0.748041026
29 buf_1_X_022:29 0.748041026
30 buf_1_X_022:30 0.748041026
31 buf_1_X_022:31 0.374020513
32 buf_1_X_022:32 0.748041026
33 buf_1_X_022:33 0.748041026
34 buf_1_X_022:34 0.748041026
35 buf_1_X_022:35 0.748041026
36 buf_1_X_022:36 0.748041026
37 buf_1_X_022:37 0.374020513
38 buf_1_X_022:38 0.748041026
39 buf_1_X_022:39 0.748041026
40 buf_1_X_022:40 0.748041026
41 buf_1_X_022:41 0.748041026
42 buf_1_X_022:42 0.748041026
43 buf_1_X_022:43 0.374020513
44 buf_1_X_022:44 0.748041026
45 buf_1_X_022:45 0.748041026
46 buf_1_X_022:46 0.748041026
47 buf_1_X_022:47 0.748041026
48 buf_1_X_022:48 0.748041026
49 buf_1_X_022:49 0.374020513
*RES
1 u0:X buf_1_X_022:1 0
2 buf_1_X_022:1 buf_1_X_022:2 8.57484198
3 buf_1_X_022:2 buf_1_X_022:3 8.57484198
4 buf_1_X_022:3 buf_1_X_022:4 8.57484198
5 buf_1_X_022:4 buf_1_X_022:5 8.57484198
6 buf_1_X_022:5 buf_1_X_022:6 8.57484198
7 buf_1_X_022:6 buf_1_X_022:7 8.57484198
8 buf_1_X_022:7 u1:B 0
9 buf_1_X_022:1 buf_1_X_022:8 8.57484198
10 buf_1_X_022:8 buf_1_X_022:9 8.57484198
11 buf_1_X_022:9 buf_1_X_022:10 8.57484198
12 buf_1_X_022:10 buf_1_X_022:11 8.57484198
13 buf_1_X_022:11 buf_1_X_022:12 8.57484198
14 buf_1_X_022:12 buf_1_X_022:13 8.57484198
15 buf_1_X_022:13 u2:A 0
16 buf_1_X_022:1 buf_1_X_022:14 8.57484198
17 buf_1_X_022:14 buf_1_X_022:15 8.57484198
18 buf_1_X_022:15 buf_1_X_022:16 8.57484198
19 buf_1_X_022:16 buf_1_X_022:17 8.57484198
20 buf_1_X_022:17 buf_1_X_022:18 8.57484198
21 buf_1_X_022:18 buf_1_X_022:19 8.57484198
22 buf_1_X_022:19 u3:B 0
23 buf_1_X_022:1 buf_1_X_022:20 8.57484198
24 buf_1_X_022:20 buf_1_X_022:21 8.57484198
25 buf_1_X_022:21 buf_1_X_022:22 8.57484198
26 buf_1_X_022:22 buf_1_X_022:23 8.57484198
27 buf_1_X_022:23 buf_1_X_022:24 8.57484198
28 buf_1_X_022:24 buf_1_X_022:25 8.57484198
29 buf_1_X_022:25 u4:A 0
30 buf_1_X_022:1 buf_1_X_022:26 8.57484198
31 buf_1_X_022:26 buf_1_X_022:27 8.57484198
32 buf_1_X_022:27 buf_1_X_022:28 8.57484198
33 buf_1_X_022:28 buf_1_X_022:29 8.57484198
34 buf_1_X_022:29 buf_1_X_022:30 8.57484198
35 buf_1_X_022:30 buf_1_X_022:31 8.57484198
36 buf_1_X_022:31 u5:B 0
37 buf_1_X_022:1 buf_1_X_022:32 8.57484198
38 buf_1_X_022:32 buf_1_X_022:33 8.57484198
39 buf_1_X_022:33 buf_1_X_022:34 8.57484198
40 buf_1_X_022:34 buf_1_X_022:35 8.57484198
41 buf_1_X_022:35 buf_1_X_022:36 8.57484198
42 buf_1_X_022:36 buf_1_X_022:37 8.57484198
43 buf_1_X_022:37 u6:A 0
44 buf_1_X_022:1 buf_1_X_022:38 8.57484198
45 buf_1_X_022:38 buf_1_X_022:39 8.57484198
46 buf_1_X_022:39 buf_1_X_022:40 8.57484198
47 buf_1_X_022:40 buf_1_X_022:41 8.57484198
48 buf_1_X_022:41 buf_1_X_022:42 8.57484198
49 buf_1_X_022:42 buf_1_X_022:43 8.57484198
50 buf_1_X_022:43 u7:A 0
51 buf_1_X_022:1 buf_1_X_022:44 8.57484198
52 buf_1_X_022:44 buf_1_X_022:45 8.57484198
53 buf_1_X_022:45 buf_1_X_022:46 8.57484198
54 buf_1_X_022:46 buf_1_X_022:47 8.57484198
55 buf_1_X_022:47 buf_1_X_022:48 8.57484198
56 buf_1_X_022:48 buf_1_X_022:49 8.57484198
57 buf_1_X_022:49 u8:B 0
*END
