// Written by abceff nets -seed 1
// Case net a221oi_2_Y_036: a221oi_2 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_036"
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

*D_NET a221oi_2_Y_036 41.7161647
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_036:1 0.434543383
2 a221oi_2_Y_036:2 0.869086765
3 a221oi_2_Y_036:3 0.869086765
4 a221oi_2_Y_036:4 0.869086765
5 a221oi_2_Y_036:5 0.869086765
6 a221oi_2_Y_036:6 0.869086765
7 a221oi_2_Y_036:7 1.30363015
8 a221oi_2_Y_036:8 0.869086765
9 a221oi_2_Y_036:9 0.869086765
10 a221oi_2_Y_036:10 0.869086765
11 a221oi_2_Y_036:11 0.869086765
12 a221oi_2_Y_036:12 0.869086765
13 a221oi_2_Y_036:13 0.434543383
14 a221oi_2_Y_036:14 0.869086765
15 a221oi_2_Y_036:15 0.869086765
16 a221oi_2_Y_036:16 0.869086765
17 a221oi_2_Y_036:17 0.869086765
18 a221oi_2_Y_036:18 0.869086765
19 a221oi_2_Y_036:19 1.30363015
20 a221oi_2_Y_036:20 0.869086765
21 a221oi_2_Y_036:21 0.869086765
22 a221oi_2_Y_036:22 0.869086765
23 a221oi_2_Y_036:23 0.869086765
24 a221oi_2_Y_036:24 0.869086765
25 a221oi_2_Y_036:25 0.434543383
26 a221oi_2_Y_036:26 0.869086765
27 a221oi_2_Y_036:27 0.869086765
28 a221oi_2_Y_036:28 0.869086765
29 a221oi_2_Y_036:29 0.869086765
30 a221oi_2_Y_036:30 0.869086765
31 a221oi_2_Y_036:31 1.30363015
32 a221oi_2_Y_036:32 0.869086765
33 a221oi_2_Y_036:33 0.869086765
34 a221oi_2_Y_036:34 0.869086765
35 a221oi_2_Y_036:35 0.869086765
36 a221oi_2_Y_036:36 0.869086765
37 a221oi_2_Y_036:37 0.434543383
38 a221oi_2_Y_036:38 0.869086765
39 a221oi_2_Y_036:39 0.869086765
40 a221oi_2_Y_036:40 0.869086765
41 a221oi_2_Y_036:41 0.869086765
42 a221oi_2_Y_036:42 0.869086765
43 a221oi_2_Y_036:43 0.869086765
44 a221oi_2_Y_036:44 0.869086765
45 a221oi_2_Y_036:45 0.869086765
46 a221oi_2_Y_036:46 0.869086765
47 a221oi_2_Y_036:47 0.869086765
48 a221oi_2_Y_036:48 0.869086765
49 a221oi_2_Y_036:49 0.434543383
*RES
1 u0:Y a221oi_2_Y_036:1 0
2 a221oi_2_Y_036:1 a221oi_2_Y_036:2 746.302874
3 a221oi_2_Y_036:2 a221oi_2_Y_036:3 746.302874
4 a221oi_2_Y_036:3 a221oi_2_Y_036:4 746.302874
5 a221oi_2_Y_036:4 a221oi_2_Y_036:5 746.302874
6 a221oi_2_Y_036:5 a221oi_2_Y_036:6 746.302874
7 a221oi_2_Y_036:6 a221oi_2_Y_036:7 746.302874
8 a221oi_2_Y_036:7 a221oi_2_Y_036:8 746.302874
9 a221oi_2_Y_036:8 a221oi_2_Y_036:9 746.302874
10 a221oi_2_Y_036:9 a221oi_2_Y_036:10 746.302874
11 a221oi_2_Y_036:10 a221oi_2_Y_036:11 746.302874
12 a221oi_2_Y_036:11 a221oi_2_Y_036:12 746.302874
13 a221oi_2_Y_036:12 a221oi_2_Y_036:13 746.302874
14 a221oi_2_Y_036:13 u1:B 0
15 a221oi_2_Y_036:7 a221oi_2_Y_036:14 746.302874
16 a221oi_2_Y_036:14 a221oi_2_Y_036:15 746.302874
17 a221oi_2_Y_036:15 a221oi_2_Y_036:16 746.302874
18 a221oi_2_Y_036:16 a221oi_2_Y_036:17 746.302874
19 a221oi_2_Y_036:17 a221oi_2_Y_036:18 746.302874
20 a221oi_2_Y_036:18 a221oi_2_Y_036:19 746.302874
21 a221oi_2_Y_036:19 a221oi_2_Y_036:20 746.302874
22 a221oi_2_Y_036:20 a221oi_2_Y_036:21 746.302874
23 a221oi_2_Y_036:21 a221oi_2_Y_036:22 746.302874
24 a221oi_2_Y_036:22 a221oi_2_Y_036:23 746.302874
25 a221oi_2_Y_036:23 a221oi_2_Y_036:24 746.302874
26 a221oi_2_Y_036:24 a221oi_2_Y_036:25 746.302874
27 a221oi_2_Y_036:25 u2:A 0
28 a221oi_2_Y_036:19 a221oi_2_Y_036:26 746.302874
29 a221oi_2_Y_036:26 a221oi_2_Y_036:27 746.302874
30 a221oi_2_Y_036:27 a221oi_2_Y_036:28 746.302874
31 a221oi_2_Y_036:28 a221oi_2_Y_036:29 746.302874
32 a221oi_2_Y_036:29 a221oi_2_Y_036:30 746.302874
33 a221oi_2_Y_036:30 a221oi_2_Y_036:31 746.302874
34 a221oi_2_Y_036:31 a221oi_2_Y_036:32 746.302874
35 a221oi_2_Y_036:32 a221oi_2_Y_036:33 746.302874
36 a221oi_2_Y_036:33 a221oi_2_Y_036:34 746.302874
37 a221oi_2_Y_036:34 a221oi_2_Y_036:35 746.302874
38 a221oi_2_Y_036:35 a221oi_2_Y_036:36 746.302874
39 a221oi_2_Y_036:36 a221oi_2_Y_036:37 746.302874
40 a221oi_2_Y_036:37 u3:A 0
41 a221oi_2_Y_036:31 a221oi_2_Y_036:38 746.302874
42 a221oi_2_Y_036:38 a221oi_2_Y_036:39 746.302874
43 a221oi_2_Y_036:39 a221oi_2_Y_036:40 746.302874
44 a221oi_2_Y_036:40 a221oi_2_Y_036:41 746.302874
45 a221oi_2_Y_036:41 a221oi_2_Y_036:42 746.302874
46 a221oi_2_Y_036:42 a221oi_2_Y_036:43 746.302874
47 a221oi_2_Y_036:43 a221oi_2_Y_036:44 746.302874
48 a221oi_2_Y_036:44 a221oi_2_Y_036:45 746.302874
49 a221oi_2_Y_036:45 a221oi_2_Y_036:46 746.302874
50 a221oi_2_Y_036:46 a221oi_2_Y_036:47 746.302874
51 a221oi_2_Y_036:47 a221oi_2_Y_036:48 746.302874
52 a221oi_2_Y_036:48 a221oi_2_Y_036:49 746.302874
53 a221oi_2_Y_036:49 u4:B 0
*END
