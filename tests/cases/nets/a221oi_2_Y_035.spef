// Written by abceff nets -seed 1
// Case net a221oi_2_Y_035: a221oi_2 Y driving a comb of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_035"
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

*D_NET a221oi_2_Y_035 44.3026762
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*I u3:B I *D sky130_fd_sc_hd__nand2_1
*I u4:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 a221oi_2_Y_035:1 0.395559609
2 a221oi_2_Y_035:2 0.791119218
3 a221oi_2_Y_035:3 0.791119218
4 a221oi_2_Y_035:4 0.791119218
5 a221oi_2_Y_035:5 0.791119218
6 a221oi_2_Y_035:6 0.791119218
7 a221oi_2_Y_035:7 0.791119218
8 a221oi_2_Y_035:8 1.18667883
9 a221oi_2_Y_035:9 0.791119218
10 a221oi_2_Y_035:10 0.791119218
11 a221oi_2_Y_035:11 0.791119218
12 a221oi_2_Y_035:12 0.791119218
13 a221oi_2_Y_035:13 0.791119218
14 a221oi_2_Y_035:14 0.791119218
15 a221oi_2_Y_035:15 0.395559609
16 a221oi_2_Y_035:16 0.791119218
17 a221oi_2_Y_035:17 0.791119218
18 a221oi_2_Y_035:18 0.791119218
19 a221oi_2_Y_035:19 0.791119218
20 a221oi_2_Y_035:20 0.791119218
21 a221oi_2_Y_035:21 0.791119218
22 a221oi_2_Y_035:22 1.18667883
23 a221oi_2_Y_035:23 0.791119218
24 a221oi_2_Y_035:24 0.791119218
25 a221oi_2_Y_035:25 0.791119218
26 a221oi_2_Y_035:26 0.791119218
27 a221oi_2_Y_035:27 0.791119218
28 a221oi_2_Y_035:28 0.791119218
29 a221oi_2_Y_035:29 0.395559609
30 a221oi_2_Y_035:30 0.791119218
31 a221oi_2_Y_035:31 0.791119218
32 a221oi_2_Y_035:32 0.791119218
33 a221oi_2_Y_035:33 0.791119218
34 a221oi_2_Y_035:34 0.791119218
35 a221oi_2_Y_035:35 0.791119218
36 a221oi_2_Y_035:36 1.18667883
37 a221oi_2_Y_035:37 0.791119218
38 a221oi_2_Y_035:38 0.791119218
39 a221oi_2_Y_035:39 0.791119218
40 a221oi_2_Y_035:40 0.791119218
41 a221oi_2_Y_035:41 0.791119218
42 a221oi_2_Y_035:42 0.791119218
43 a221oi_2_Y_035:43 0.395559609
44 a221oi_2_Y_035:44 0.791119218
45 a221oi_2_Y_035:45 0.791119218
46 a221oi_2_Y_035:46 0.791119218
47 a221oi_2_Y_035:47 0.791119218
48 a221oi_2_Y_035:48 0.791119218
49 a221oi_2_Y_035:49 0.791119218
50 a221oi_2_Y_035:50 0.791119218
51 a221oi_2_Y_035:51 0.791119218
52 a221oi_2_Y_035:52 0.791119218
53 a221oi_2_Y_035:53 0.791119218
54 a221oi_2_Y_035:54 0.791119218
55 a221oi_2_Y_035:55 0.791119218
56 a221oi_2_Y_035:56 0.791119218
57 a221oi_2_Y_035:57 0.395559609
*RES
1 u0:Y a221oi_2_Y_035:1 0
2 a221oi_2_Y_035:1 a221oi_2_Y_035:2 679.35052
3 a221oi_2_Y_035:2 a221oi_2_Y_035:3 679.35052
4 a221oi_2_Y_035:3 a221oi_2_Y_035:4 679.35052
5 a221oi_2_Y_035:4 a221oi_2_Y_035:5 679.35052
6 a221oi_2_Y_035:5 a221oi_2_Y_035:6 679.35052
7 a221oi_2_Y_035:6 a221oi_2_Y_035:7 679.35052
8 a221oi_2_Y_035:7 a221oi_2_Y_035:8 679.35052
9 a221oi_2_Y_035:8 a221oi_2_Y_035:9 679.35052
10 a221oi_2_Y_035:9 a221oi_2_Y_035:10 679.35052
11 a221oi_2_Y_035:10 a221oi_2_Y_035:11 679.35052
12 a221oi_2_Y_035:11 a221oi_2_Y_035:12 679.35052
13 a221oi_2_Y_035:12 a221oi_2_Y_035:13 679.35052
14 a221oi_2_Y_035:13 a221oi_2_Y_035:14 679.35052
15 a221oi_2_Y_035:14 a221oi_2_Y_035:15 679.35052
16 a221oi_2_Y_035:15 u1:A 0
17 a221oi_2_Y_035:8 a221oi_2_Y_035:16 679.35052
18 a221oi_2_Y_035:16 a221oi_2_Y_035:17 679.35052
19 a221oi_2_Y_035:17 a221oi_2_Y_035:18 679.35052
20 a221oi_2_Y_035:18 a221oi_2_Y_035:19 679.35052
21 a221oi_2_Y_035:19 a221oi_2_Y_035:20 679.35052
22 a221oi_2_Y_035:20 a221oi_2_Y_035:21 679.35052
23 a221oi_2_Y_035:21 a221oi_2_Y_035:22 679.35052
24 a221oi_2_Y_035:22 a221oi_2_Y_035:23 679.35052
25 a221oi_2_Y_035:23 a221oi_2_Y_035:24 679.35052
26 a221oi_2_Y_035:24 a221oi_2_Y_035:25 679.35052
27 a221oi_2_Y_035:25 a221oi_2_Y_035:26 679.35052
28 a221oi_2_Y_035:26 a221oi_2_Y_035:27 679.35052
29 a221oi_2_Y_035:27 a221oi_2_Y_035:28 679.35052
30 a221oi_2_Y_035:28 a221oi_2_Y_035:29 679.35052
31 a221oi_2_Y_035:29 u2:B 0
32 a221oi_2_Y_035:22 a221oi_2_Y_035:30 679.35052
33 a221oi_2_Y_035:30 a221oi_2_Y_035:31 679.35052
34 a221oi_2_Y_035:31 a221oi_2_Y_035:32 679.35052
35 a221oi_2_Y_035:32 a221oi_2_Y_035:33 679.35052
36 a221oi_2_Y_035:33 a221oi_2_Y_035:34 679.35052
37 a221oi_2_Y_035:34 a221oi_2_Y_035:35 679.35052
38 a221oi_2_Y_035:35 a221oi_2_Y_035:36 679.35052
39 a221oi_2_Y_035:36 a221oi_2_Y_035:37 679.35052
40 a221oi_2_Y_035:37 a221oi_2_Y_035:38 679.35052
41 a221oi_2_Y_035:38 a221oi_2_Y_035:39 679.35052
42 a221oi_2_Y_035:39 a221oi_2_Y_035:40 679.35052
43 a221oi_2_Y_035:40 a221oi_2_Y_035:41 679.35052
44 a221oi_2_Y_035:41 a221oi_2_Y_035:42 679.35052
45 a221oi_2_Y_035:42 a221oi_2_Y_035:43 679.35052
46 a221oi_2_Y_035:43 u3:B 0
47 a221oi_2_Y_035:36 a221oi_2_Y_035:44 679.35052
48 a221oi_2_Y_035:44 a221oi_2_Y_035:45 679.35052
49 a221oi_2_Y_035:45 a221oi_2_Y_035:46 679.35052
50 a221oi_2_Y_035:46 a221oi_2_Y_035:47 679.35052
51 a221oi_2_Y_035:47 a221oi_2_Y_035:48 679.35052
52 a221oi_2_Y_035:48 a221oi_2_Y_035:49 679.35052
53 a221oi_2_Y_035:49 a221oi_2_Y_035:50 679.35052
54 a221oi_2_Y_035:50 a221oi_2_Y_035:51 679.35052
55 a221oi_2_Y_035:51 a221oi_2_Y_035:52 679.35052
56 a221oi_2_Y_035:52 a221oi_2_Y_035:53 679.35052
57 a221oi_2_Y_035:53 a221oi_2_Y_035:54 679.35052
58 a221oi_2_Y_035:54 a221oi_2_Y_035:55 679.35052
59 a221oi_2_Y_035:55 a221oi_2_Y_035:56 679.35052
60 a221oi_2_Y_035:56 a221oi_2_Y_035:57 679.35052
61 a221oi_2_Y_035:57 u4:C 0
*END
