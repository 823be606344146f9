// Written by abceff nets -seed 1
// Case net a221oi_2_Y_032: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_032"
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

*D_NET a221oi_2_Y_032 38.7186772
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_032:1 1.61327822
2 a221oi_2_Y_032:2 0.806639109
3 a221oi_2_Y_032:3 0.806639109
4 a221oi_2_Y_032:4 0.806639109
5 a221oi_2_Y_032:5 0.806639109
6 a221oi_2_Y_032:6 0.806639109
7 a221oi_2_Y_032:7 0.806639109
8 a221oi_2_Y_032:8 0.806639109
9 a221oi_2_Y_032:9 0.806639109
10 a221oi_2_Y_032:10 0.806639109
11 a221oi_2_Y_032:11 0.806639109
12 a221oi_2_Y_032:12 0.806639109
13 a221oi_2_Y_032:13 0.403319554
14 a221oi_2_Y_032:14 0.806639109
15 a221oi_2_Y_032:15 0.806639109
16 a221oi_2_Y_032:16 0.806639109
17 a221oi_2_Y_032:17 0.806639109
18 a221oi_2_Y_032:18 0.806639109
19 a221oi_2_Y_032:19 0.806639109
20 a221oi_2_Y_032:20 0.806639109
21 a221oi_2_Y_032:21 0.806639109
22 a221oi_2_Y_032:22 0.806639109
23 a221oi_2_Y_032:23 0.806639109
24 a221oi_2_Y_032:24 0.806639109
25 a221oi_2_Y_032:25 0.403319554
26 a221oi_2_Y_032:26 0.806639109
27 a221oi_2_Y_032:27 0.806639109
28 a221oi_2_Y_032:28 0.806639109
29 a221oi_2_Y_032:29 0.806639109
30 a221oi_2_Y_032:30 0.806639109
31 a221oi_2_Y_032:31 0.806639109
32 a221oi_2_Y_032:32 0.806639109
33 a221oi_2_Y_032:33 0.806639109
34 a221oi_2_Y_032:34 0.806639109
35 a221oi_2_Y_032:35 0.806639109
36 a221oi_2_Y_032:36 0.806639109
37 a221oi_2_Y_032:37 0.403319554
38 a221oi_2_Y_032:38 0.806639109
39 a221oi_2_Y_032:39 0.806639109
40 a221oi_2_Y_032:40 0.806639109
41 a221oi_2_Y_032:41 0.806639109
42 a221oi_2_Y_032:42 0.806639109
43 a221oi_2_Y_032:43 0.806639109
44 a221oi_2_Y_032:44 0.806639109
45 a221oi_2_Y_032:45 0.806639109
46 a221oi_2_Y_032:46 0.806639109
47 a221oi_2_Y_032:47 0.806639109
48 a221oi_2_Y_032:48 0.806639109
49 a221oi_2_Y_032:49 0.403319554
*RES
1 u0:Y a221oi_2_Y_032:1 0
2 a221oi_2_Y_032:1 a221oi_2_Y_032:2 692.677773
3 a221oi_2_Y_032:2 a221oi_2_Y_032:3 692.677773
4 a221oi_2_Y_032:3 a221oi_2_Y_032:4 692.677773
5 a221oi_2_Y_032:4 a221oi_2_Y_032:5 692.677773
6 a221oi_2_Y_032:5 a221oi_2_Y_032:6 692.677773
7 a221oi_2_Y_032:6 a221oi_2_Y_032:7 692.677773
8 a221oi_2_Y_032:7 a221oi_2_Y_032:8 692.677773
9 a221oi_2_Y_032:8 a221oi_2_Y_032:9 692.677773
10 a221oi_2_Y_032:9 a221oi_2_Y_032:10 692.677773
11 a221oi_2_Y_032:10 a221oi_2_Y_032:11 692.677773
12 a221oi_2_Y_032:11 a221oi_2_Y_032:12 692.677773
13 a221oi_2_Y_032:12 a221oi_2_Y_032:13 692.677773
14 a221oi_2_Y_032:13 u1:A 0
15 a221oi_2_Y_032:1 a221oi_2_Y_032:14 692.677773
16 a221oi_2_Y_032:14 a221oi_2_Y_032:15 692.677773
17 a221oi_2_Y_032:15 a221oi_2_Y_032:16 692.677773
18 a221oi_2_Y_032:16 a221oi_2_Y_032:17 692.677773
19 a221oi_2_Y_032:17 a221oi_2_Y_032:18 692.677773
20 a221oi_2_Y_032:18 a221oi_2_Y_032:19 692.677773
21 a221oi_2_Y_032:19 a221oi_2_Y_032:20 692.677773
22 a221oi_2_Y_032:20 a221oi_2_Y_032:21 692.677773
23 a221oi_2_Y_032:21 a221oi_2_Y_032:22 692.677773
24 a221oi_2_Y_032:22 a221oi_2_Y_032:23 692.677773
25 a221oi_2_Y_032:23 a221oi_2_Y_032:24 692.677773
26 a221oi_2_Y_032:24 a221oi_2_Y_032:25 692.677773
27 a221oi_2_Y_032:25 u2:A 0
28 a221oi_2_Y_032:1 a221oi_2_Y_032:26 692.677773
29 a221oi_2_Y_032:26 a221oi_2_Y_032:27 692.677773
30 a221oi_2_Y_032:27 a221oi_2_Y_032:28 692.677773
31 a221oi_2_Y_032:28 a221oi_2_Y_032:29 692.677773
32 a221oi_2_Y_032:29 a221oi_2_Y_032:30 692.677773
33 a221oi_2_Y_032:30 a221oi_2_Y_032:31 692.677773
34 a221oi_2_Y_032:31 a221oi_2_Y_032:32 692.677773
35 a221oi_2_Y_032:32 a221oi_2_Y_032:33 692.677773
36 a221oi_2_Y_032:33 a221oi_2_Y_032:34 692.677773
37 a221oi_2_Y_032:34 a221oi_2_Y_032:35 692.677773
38 a221oi_2_Y_032:35 a221oi_2_Y_032:36 692.677773
39 a221oi_2_Y_032:36 a221oi_2_Y_032:37 692.677773
40 a221oi_2_Y_032:37 u3:A 0
41 a221oi_2_Y_032:1 a221oi_2_Y_032:38 692.677773
42 a221oi_2_Y_032:38 a221oi_2_Y_032:39 692.677773
43 a221oi_2_Y_032:39 a221oi_2_Y_032:40 692.677773
44 a221oi_2_Y_032:40 a221oi_2_Y_032:41 692.677773
45 a221oi_2_Y_032:41 a221oi_2_Y_032:42 692.677773
46 a221oi_2_Y_032:42 a221oi_2_Y_032:43 692.677773
47 a221oi_2_Y_032:43 a221oi_2_Y_032:44 692.677773
48 a221oi_2_Y_032:44 a221oi_2_Y_032:45 692.677773
49 a221oi_2_Y_032:45 a221oi_2_Y_032:46 692.677773
50 a221oi_2_Y_032:46 a221oi_2_Y_032:47 692.677773
51 a221oi_2_Y_032:47 a221oi_2_Y_032:48 692.677773
52 a221oi_2_Y_032:48 a221oi_2_Y_032:49 692.677773
53 a221oi_2_Y_032:49 u4:A 0
*END
