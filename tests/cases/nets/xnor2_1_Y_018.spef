// Written by abceff nets -seed 1
// Case net xnor2_1_Y_018: xnor2_1 Y driving a star of fanout 4 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_018"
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

*D_NET xnor2_1_Y_018 35.3447783
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 xnor2_1_Y_018:1 1.4726991
2 xnor2_1_Y_018:2 0.736349548
3 xnor2_1_Y_018:3 0.736349548
4 xnor2_1_Y_018:4 0.736349548
5 xnor2_1_Y_018:5 0.736349548
6 xnor2_1_Y_018:6 0.736349548
7 xnor2_1_Y_018:7 0.736349548
8 xnor2_1_Y_018:8 0.736349548
9 xnor2_1_Y_018:9 0.736349548
10 xnor2_1_Y_018:10 0.736349548
11 xnor2_1_Y_018:11 0.736349548
12 xnor2_1_Y_018:12 0.736349548
13 xnor2_1_Y_018:13 0.368174774
14 xnor2_1_Y_018:14 0.736349548
15 xnor2_1_Y_018:15 0.736349548
16 xnor2_1_Y_018:16 0.736349548
17 xnor2_1_Y_018:17 0.736349548
18 xnor2_1_Y_018:18 0.736349548
19 xnor2_1_Y_018:19 0.736349548
20 xnor2_1_Y_018:20 0.736349548
21 xnor2_1_Y_018:21 0.736349548
22 xnor2_1_Y_018:22 0.736349548
23 xnor2_1_Y_018:23 0.736349548
24 xnor2_1_Y_018:24 0.736349548
25 xnor2_1_Y_018:25 0.368174774
26 xnor2_1_Y_018:26 0.736349548
27 xnor2_1_Y_018:27 0.736349548
28 xnor2_1_Y_018:28 0.736349548
29 xnor2_1_Y_018:29 0.736349548
30 xnor2_1_Y_018:30 0.736349548
31 xnor2_1_Y_018:31 0.736349548
32 xnor2_1_Y_018:32 0.736349548
33 xnor2_1_Y_018:33 0.736349548
34 xnor2_1_Y_018:34 0.736349548
35 xnor2_1_Y_018:35 0.736349548
36 xnor2_1_Y_018:36 0.736349548
37 xnor2_1_Y_018:37 0.368174774
38 xnor2_1_Y_018:38 0.736349548
39 xnor2_1_Y_018:39 0.736349548
40 xnor2_1_Y_018:40 0.736349548
41 xnor2_1_Y_018:41 0.736349548
42 xnor2_1_Y_018:42 0.736349548
43 xnor2_1_Y_018:43 0.736349548
44 xnor2_1_Y_018:44 0.736349548
45 xnor2_1_Y_018:45 0.736349548
46 xnor2_1_Y_018:46 0.736349548
47 xnor2_1_Y_018:47 0.736349548
48 xnor2_1_Y_018:48 0.736349548
49 xnor2_1_Y_018:49 0.368174774
*RES
1 u0:Y xnor2_1_Y_018:1 0
2 xnor2_1_Y_018:1 xnor2_1_Y_018:2 8.44082183
3 xnor2_1_Y_018:2 xnor2_1_Y_018:3 8.44082183
4 xnor2_1_Y_018:3 xnor2_1_Y_018:4 8.44082183
5 xnor2_1_Y_018:4 xnor2_1_Y_018:5 8.44082183
6 xnor2_1_Y_018:5 xnor2_1_Y_018:6 8.44082183
7 xnor2_1_Y_018:6 xnor2_1_Y_018:7 8.44082183
8 xnor2_1_Y_018:7 xnor2_1_Y_018:8 8.44082183
9 xnor2_1_Y_018:8 xnor2_1_Y_018:9 8.44082183
10 xnor2_1_Y_018:9 xnor2_1_Y_018:10 8.44082183
11 xnor2_1_Y_018:10 xnor2_1_Y_018:11 8.44082183
12 xnor2_1_Y_018:11 xnor2_1_Y_018:12 8.44082183
13 xnor2_1_Y_018:12 xnor2_1_Y_018:13 8.44082183
14 xnor2_1_Y_018:13 u1:B 0
15 xnor2_1_Y_018:1 xnor2_1_Y_018:14 8.44082183
16 xnor2_1_Y_018:14 xnor2_1_Y_018:15 8.44082183
17 xnor2_1_Y_018:15 xnor2_1_Y_018:16 8.44082183
18 xnor2_1_Y_018:16 xnor2_1_Y_018:17 8.44082183
19 xnor2_1_Y_018:17 xnor2_1_Y_018:18 8.44082183
20 xnor2_1_Y_018:18 xnor2_1_Y_018:19 8.44082183
21 xnor2_1_Y_018:19 xnor2_1_Y_018:20 8.44082183
22 xnor2_1_Y_018:20 xnor2_1_Y_018:21 8.44082183
23 xnor2_1_Y_018:21 xnor2_1_Y_018:22 8.44082183
24 xnor2_1_Y_018:22 xnor2_1_Y_018:23 8.44082183
25 xnor2_1_Y_018:23 xnor2_1_Y_018:24 8.44082183
26 xnor2_1_Y_018:24 xnor2_1_Y_018:25 8.44082183
27 xnor2_1_Y_018:25 u2:B 0
28 xnor2_1_Y_018:1 xnor2_1_Y_018:26 8.44082183
29 xnor2_1_Y_018:26 xnor2_1_Y_018:27 8.44082183
30 xnor2_1_Y_018:27 xnor2_1_Y_018:28 8.44082183
31 xnor2_1_Y_018:28 xnor2_1_Y_018:29 8.44082183
32 xnor2_1_Y_018:29 xnor2_1_Y_018:30 8.44082183
33 xnor2_1_Y_018:30 xnor2_1_Y_018:31 8.44082183
34 xnor2_1_Y_018:31 xnor2_1_Y_018:32 8.44082183
35 xnor2_1_Y_018:32 xnor2_1_Y_018:33 8.44082183
36 xnor2_1_Y_018:33 xnor2_1_Y_018:34 8.44082183
37 xnor2_1_Y_018:34 xnor2_1_Y_018:35 8.44082183
38 xnor2_1_Y_018:35 xnor2_1_Y_018:36 8.44082183
39 xnor2_1_Y_018:36 xnor2_1_Y_018:37 8.44082183
40 xnor2_1_Y_018:37 u3:B 0
41 xnor2_1_Y_018:1 xnor2_1_Y_018:38 8.44082183
42 xnor2_1_Y_018:38 xnor2_1_Y_018:39 8.44082183
43 xnor2_1_Y_018:39 xnor2_1_Y_018:40 8.44082183
44 xnor2_1_Y_018:40 xnor2_1_Y_018:41 8.44082183
45 xnor2_1_Y_018:41 xnor2_1_Y_018:42 8.44082183
46 xnor2_1_Y_018:42 xnor2_1_Y_018:43 8.44082183
47 xnor2_1_Y_018:43 xnor2_1_Y_018:44 8.44082183
48 xnor2_1_Y_018:44 xnor2_1_Y_018:45 8.44082183
49 xnor2_1_Y_018:45 xnor2_1_Y_018:46 8.44082183
50 xnor2_1_Y_018:46 xnor2_1_Y_018:47 8.44082183
51 xnor2_1_Y_018:47 xnor2_1_Y_018:48 8.44082183
52 xnor2_1_Y_018:48 xnor2_1_Y_018:49 8.44082183
53 xnor2_1_Y_018:49 u4:B 0
*END
