// Written by abceff nets -seed 1
// Case net a221oi_2_Y_031: a221oi_2 Y driving a star of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_031"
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

*D_NET a221oi_2_Y_031 49.430176
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_031:1 1.64767253
2 a221oi_2_Y_031:2 0.823836266
3 a221oi_2_Y_031:3 0.823836266
4 a221oi_2_Y_031:4 0.823836266
5 a221oi_2_Y_031:5 0.823836266
6 a221oi_2_Y_031:6 0.823836266
7 a221oi_2_Y_031:7 0.823836266
8 a221oi_2_Y_031:8 0.823836266
9 a221oi_2_Y_031:9 0.823836266
10 a221oi_2_Y_031:10 0.823836266
11 a221oi_2_Y_031:11 0.823836266
12 a221oi_2_Y_031:12 0.823836266
13 a221oi_2_Y_031:13 0.823836266
14 a221oi_2_Y_031:14 0.823836266
15 a221oi_2_Y_031:15 0.823836266
16 a221oi_2_Y_031:16 0.411918133
17 a221oi_2_Y_031:17 0.823836266
18 a221oi_2_Y_031:18 0.823836266
19 a221oi_2_Y_031:19 0.823836266
20 a221oi_2_Y_031:20 0.823836266
21 a221oi_2_Y_031:21 0.823836266
22 a221oi_2_Y_031:22 0.823836266
23 a221oi_2_Y_031:23 0.823836266
24 a221oi_2_Y_031:24 0.823836266
25 a221oi_2_Y_031:25 0.823836266
26 a221oi_2_Y_031:26 0.823836266
27 a221oi_2_Y_031:27 0.823836266
28 a221oi_2_Y_031:28 0.823836266
29 a221oi_2_Y_031:29 0.823836266
30 a221oi_2_Y_031:30 0.823836266
31 a221oi_2_Y_031:31 0.411918133
32 a221oi_2_Y_031:32 0.823836266
33 a221oi_2_Y_031:33 0.823836266
34 a221oi_2_Y_031:34 0.823836266
35 a221oi_2_Y_031:35 0.823836266
36 a221oi_2_Y_031:36 0.823836266
37 a221oi_2_Y_031:37 0.823836266
38 a221oi_2_Y_031:38 0.823836266
39 a221oi_2_Y_031:39 0.823836266
40 a221oi_2_Y_031:40 0.823836266
41 a221oi_2_Y_031:41 0.823836266
42 a221oi_2_Y_031:42 0.823836266
43 a221oi_2_Y_031:43 0.823836266
44 a221oi_2_Y_031:44 0.823836266
45 a221oi_2_Y_031:45 0.823836266
46 a221oi_2_Y_031:46 0.411918133
47 a221oi_2_Y_031:47 0.823836266
48 a221oi_2_Y_031:48 0.823836266
49 a221oi_2_Y_031:49 0.823836266
50 a221oi_2_Y_031:50 0.823836266
51 a221oi_2_Y_031:51 0.823836266
52 a221oi_2_Y_031:52 0.823836266
53 a221oi_2_Y_031:53 0.823836266
54 a221oi_2_Y_031:54 0.823836266
55 a221oi_2_Y_031:55 0.823836266
56 a221oi_2_Y_031:56 0.823836266
57 a221oi_2_Y_031:57 0.823836266
58 a221oi_2_Y_031:58 0.823836266
59 a221oi_2_Y_031:59 0.823836266
60 a221oi_2_Y_031:60 0.823836266
61 a221oi_2_Y_031:61 0.411918133
*RES
1 u0:Y a221oi_2_Y_031:1 0
2 a221oi_2_Y_031:1 a221oi_2_Y_031:2 707.44533
3 a221oi_2_Y_031:2 a221oi_2_Y_031:3 707.44533
4 a221oi_2_Y_031:3 a221oi_2_Y_031:4 707.44533
5 a221oi_2_Y_031:4 a221oi_2_Y_031:5 707.44533
6 a221oi_2_Y_031:5 a221oi_2_Y_031:6 707.44533
7 a221oi_2_Y_031:6 a221oi_2_Y_031:7 707.44533
8 a221oi_2_Y_031:7 a221oi_2_Y_031:8 707.44533
9 a221oi_2_Y_031:8 a221oi_2_Y_031:9 707.44533
10 a221oi_2_Y_031:9 a221oi_2_Y_031:10 707.44533
11 a221oi_2_Y_031:10 a221oi_2_Y_031:11 707.44533
12 a221oi_2_Y_031:11 a221oi_2_Y_031:12 707.44533
13 a221oi_2_Y_031:12 a221oi_2_Y_031:13 707.44533
14 a221oi_2_Y_031:13 a221oi_2_Y_031:14 707.44533
15 a221oi_2_Y_031:14 a221oi_2_Y_031:15 707.44533
16 a221oi_2_Y_031:15 a221oi_2_Y_031:16 707.44533
17 a221oi_2_Y_031:16 u1:A 0
18 a221oi_2_Y_031:1 a221oi_2_Y_031:17 707.44533
19 a221oi_2_Y_031:17 a221oi_2_Y_031:18 707.44533
20 a221oi_2_Y_031:18 a221oi_2_Y_031:19 707.44533
21 a221oi_2_Y_031:19 a221oi_2_Y_031:20 707.44533
22 a221oi_2_Y_031:20 a221oi_2_Y_031:21 707.44533
23 a221oi_2_Y_031:21 a221oi_2_Y_031:22 707.44533
24 a221oi_2_Y_031:22 a221oi_2_Y_031:23 707.44533
25 a221oi_2_Y_031:23 a221oi_2_Y_031:24 707.44533
26 a221oi_2_Y_031:24 a221oi_2_Y_031:25 707.44533
27 a221oi_2_Y_031:25 a221oi_2_Y_031:26 707.44533
28 a221oi_2_Y_031:26 a221oi_2_Y_031:27 707.44533
29 a221oi_2_Y_031:27 a221oi_2_Y_031:28 707.44533
30 a221oi_2_Y_031:28 a221oi_2_Y_031:29 707.44533
31 a221oi_2_Y_031:29 a221oi_2_Y_031:30 707.44533
32 a221oi_2_Y_031:30 a221oi_2_Y_031:31 707.44533
33 a221oi_2_Y_031:31 u2:A 0
34 a221oi_2_Y_031:1 a221oi_2_Y_031:32 707.44533
35 a221oi_2_Y_031:32 a221oi_2_Y_031:33 707.44533
36 a221oi_2_Y_031:33 a221oi_2_Y_031:34 707.44533
37 a221oi_2_Y_031:34 a221oi_2_Y_031:35 707.44533
38 a221oi_2_Y_031:35 a221oi_2_Y_031:36 707.44533
39 a221oi_2_Y_031:36 a221oi_2_Y_031:37 707.44533
40 a221oi_2_Y_031:37 a221oi_2_Y_031:38 707.44533
41 a221oi_2_Y_031:38 a221oi_2_Y_031:39 707.44533
42 a221oi_2_Y_031:39 a221oi_2_Y_031:40 707.44533
43 a221oi_2_Y_031:40 a221oi_2_Y_031:41 707.44533
44 a221oi_2_Y_031:41 a221oi_2_Y_031:42 707.44533
45 a221oi_2_Y_031:42 a221oi_2_Y_031:43 707.44533
46 a221oi_2_Y_031:43 a221oi_2_Y_031:44 707.44533
47 a221oi_2_Y_031:44 a221oi_2_Y_031:45 707.44533
48 a221oi_2_Y_031:45 a221oi_2_Y_031:46 707.44533
49 a221oi_2_Y_031:46 u3:B 0
50 a221oi_2_Y_031:1 a221oi_2_Y_031:47 707.44533
51 a221oi_2_Y_031:47 a221oi_2_Y_031:48 707.44533
52 a221oi_2_Y_031:48 a221oi_2_Y_031:49 707.44533
53 a221oi_2_Y_031:49 a221oi_2_Y_031:50 707.44533
54 a221oi_2_Y_031:50 a221oi_2_Y_031:51 707.44533
55 a221oi_2_Y_031:51 a221oi_2_Y_031:52 707.44533
56 a221oi_2_Y_031:52 a221oi_2_Y_031:53 707.44533
57 a221oi_2_Y_031:53 a221oi_2_Y_031:54 707.44533
58 a221oi_2_Y_031:54 a221oi_2_Y_031:55 707.44533
59 a221oi_2_Y_031:55 a221oi_2_Y_031:56 707.44533
60 a221oi_2_Y_031:56 a221oi_2_Y_031:57 707.44533
61 a221oi_2_Y_031:57 a221oi_2_Y_031:58 707.44533
62 a221oi_2_Y_031:58 a221oi_2_Y_031:59 707.44533
63 a221oi_2_Y_031:59 a221oi_2_Y_031:60 707.44533
64 a221oi_2_Y_031:60 a221oi_2_Y_031:61 707.44533
65 a221oi_2_Y_031:61 u4:C 0
*END
