// Written by abceff nets -seed 1
// Case net mux2i_4_Y_016: mux2i_4 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_016"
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

*D_NET mux2i_4_Y_016 54.3746641
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_016:1 0.431544953
2 mux2i_4_Y_016:2 0.863089906
3 mux2i_4_Y_016:3 0.863089906
4 mux2i_4_Y_016:4 0.863089906
5 mux2i_4_Y_016:5 0.863089906
6 mux2i_4_Y_016:6 0.863089906
7 mux2i_4_Y_016:7 0.863089906
8 mux2i_4_Y_016:8 0.863089906
9 mux2i_4_Y_016:9 0.863089906
10 mux2i_4_Y_016:10 0.863089906
11 mux2i_4_Y_016:11 0.863089906
12 mux2i_4_Y_016:12 0.863089906
13 mux2i_4_Y_016:13 0.863089906
14 mux2i_4_Y_016:14 0.863089906
15 mux2i_4_Y_016:15 0.863089906
16 mux2i_4_Y_016:16 0.863089906
17 mux2i_4_Y_016:17 0.863089906
18 mux2i_4_Y_016:18 0.863089906
19 mux2i_4_Y_016:19 0.863089906
20 mux2i_4_Y_016:20 0.863089906
21 mux2i_4_Y_016:21 0.863089906
22 mux2i_4_Y_016:22 0.863089906
23 mux2i_4_Y_016:23 0.863089906
24 mux2i_4_Y_016:24 0.863089906
25 mux2i_4_Y_016:25 0.863089906
26 mux2i_4_Y_016:26 0.863089906
27 mux2i_4_Y_016:27 0.863089906
28 mux2i_4_Y_016:28 0.863089906
29 mux2i_4_Y_016:29 0.863089906
30 mux2i_4_Y_016:30 0.863089906
31 mux2i_4_Y_016:31 0.863089906
32 mux2i_4_Y_016:32 0.863089906
33 mux2i_4_Y_016:33 0.863089906
34 mux2i_4_Y_016:34 0.863089906
35 mux2i_4_Y_016:35 0.863089906
36 mux2i_4_Y_016:36 0.863089906
37 mux2i_4_Y_016:37 0.863089906
38 mux2i_4_Y_016:38 0.863089906
39 mux2i_4_Y_016:39 0.863089906
40 mux2i_4_Y_016:40 0.863089906
41 mux2i_4_Y_016:41 0.863089906
42 mux2i_4_Y_016:42 0.863089906
43 mux2i_4_Y_016:43 0.863089906
44 mux2i_4_Y_016:44 0.863089906
45 mux2i_4_Y_016:45 0.863089906
46 mux2i_4_Y_016:46 0.863089906
47 mux2i_4_Y_016:47 0.863089906
48 mux2i_4_Y_016:48 0.863089906
49 mux2i_4_Y_016:49 0.863089906
50 mux2i_4_Y_016:50 0.863089906
51 mux2i_4_Y_016:51 0.863089906
52 mux2i_4_Y_016:52 0.863089906
53 mux2i_4_Y_016:53 0.863089906
54 mux2i_4_Y_016:54 0.863089906
55 mux2i_4_Y_016:55 0.863089906
56 mux2i_4_Y_016:56 0.863089906
57 mux2i_4_Y_016:57 0.863089906
58 mux2i_4_Y_016:58 0.863089906
59 mux2i_4_Y_016:59 0.863089906
60 mux2i_4_Y_016:60 0.863089906
61 mux2i_4_Y_016:61 0.863089906
62 mux2i_4_Y_016:62 0.863089906
63 mux2i_4_Y_016:63 0.863089906
64 mux2i_4_Y_016:64 0.431544953
*RES
1 u0:Y mux2i_4_Y_016:1 0
2 mux2i_4_Y_016:1 mux2i_4_Y_016:2 741.153247
3 mux2i_4_Y_016:2 mux2i_4_Y_016:3 741.153247
4 mux2i_4_Y_016:3 mux2i_4_Y_016:4 741.153247
5 mux2i_4_Y_016:4 mux2i_4_Y_016:5 741.153247
6 mux2i_4_Y_016:5 mux2i_4_Y_016:6 741.153247
7 mux2i_4_Y_016:6 mux2i_4_Y_016:7 741.153247
8 mux2i_4_Y_016:7 mux2i_4_Y_016:8 741.153247
9 mux2i_4_Y_016:8 mux2i_4_Y_016:9 741.153247
10 mux2i_4_Y_016:9 mux2i_4_Y_016:10 741.153247
11 mux2i_4_Y_016:10 mux2i_4_Y_016:11 741.153247
12 mux2i_4_Y_016:11 mux2i_4_Y_016:12 741.153247
13 mux2i_4_Y_016:12 mux2i_4_Y_016:13 741.153247
14 mux2i_4_Y_016:13 mux2i_4_Y_016:14 741.153247
15 mux2i_4_Y_016:14 mux2i_4_Y_016:15 741.153247
16 mux2i_4_Y_016:15 mux2i_4_Y_016:16 741.153247
17 mux2i_4_Y_016:16 mux2i_4_Y_016:17 741.153247
18 mux2i_4_Y_016:17 mux2i_4_Y_016:18 741.153247
19 mux2i_4_Y_016:18 mux2i_4_Y_016:19 741.153247
20 mux2i_4_Y_016:19 mux2i_4_Y_016:20 741.153247
21 mux2i_4_Y_016:20 mux2i_4_Y_016:21 741.153247
22 mux2i_4_Y_016:21 mux2i_4_Y_016:22 741.153247
23 mux2i_4_Y_016:22 mux2i_4_Y_016:23 741.153247
24 mux2i_4_Y_016:23 mux2i_4_Y_016:24 741.153247
25 mux2i_4_Y_016:24 mux2i_4_Y_016:25 741.153247
26 mux2i_4_Y_016:25 mux2i_4_Y_016:26 741.153247
27 mux2i_4_Y_016:26 mux2i_4_Y_016:27 741.153247
28 mux2i_4_Y_016:27 mux2i_4_Y_016:28 741.153247
29 mux2i_4_Y_016:28 mux2i_4_Y_016:29 741.153247
30 mux2i_4_Y_016:29 mux2i_4_Y_016:30 741.153247
31 mux2i_4_Y_016:30 mux2i_4_Y_016:31 741.153247
32 mux2i_4_Y_016:31 mux2i_4_Y_016:32 741.153247
33 mux2i_4_Y_016:32 mux2i_4_Y_016:33 741.153247
34 mux2i_4_Y_016:33 mux2i_4_Y_016:34 741.153247
35 mux2i_4_Y_016:34 mux2i_4_Y_016:35 741.153247
36 mux2i_4_Y_016:35 mux2i_4_Y_016:36 741.153247
37 mux2i_4_Y_016:36 mux2i_4_Y_016:37 741.153247
38 mux2i_4_Y_016:37 mux2i_4_Y_016:38 741.153247
39 mux2i_4_Y_016:38 mux2i_4_Y_016:39 741.153247
40 mux2i_4_Y_016:39 mux2i_4_Y_016:40 741.153247
41 mux2i_4_Y_016:40 mux2i_4_Y_016:41 741.153247
42 mux2i_4_Y_016:41 mux2i_4_Y_016:42 741.153247
43 mux2i_4_Y_016:42 mux2i_4_Y_016:43 741.153247
44 mux2i_4_Y_016:43 mux2i_4_Y_016:44 741.153247
45 mux2i_4_Y_016:44 mux2i_4_Y_016:45 741.153247
46 mux2i_4_Y_016:45 mux2i_4_Y_016:46 741.153247
47 mux2i_4_Y_016:46 mux2i_4_Y_016:47 741.153247
48 mux2i_4_Y_016:47 mux2i_4_Y_016:48 741.153247
49 mux2i_4_Y_016:48 mux2i_4_Y_016:49 741.153247
50 mux2i_4_Y_016:49 mux2i_4_Y_016:50 741.153247
51 mux2i_4_Y_016:50 mux2i_4_Y_016:51 741.153247
52 mux2i_4_Y_016:51 mux2i_4_Y_016:52 741.153247
53 mux2i_4_Y_016:52 mux2i_4_Y_016:53 741.153247
54 mux2i_4_Y_016:53 mux2i_4_Y_016:54 741.153247
55 mux2i_4_Y_016:54 mux2i_4_Y_016:55 741.153247
56 mux2i_4_Y_016:55 mux2i_4_Y_016:56 741.153247
57 mux2i_4_Y_016:56 mux2i_4_Y_016:57 741.153247
58 mux2i_4_Y_016:57 mux2i_4_Y_016:58 741.153247
59 mux2i_4_Y_016:58 mux2i_4_Y_016:59 741.153247
60 mux2i_4_Y_016:59 mux2i_4_Y_016:60 741.153247
61 mux2i_4_Y_016:60 mux2i_4_Y_016:61 741.153247
62 mux2i_4_Y_016:61 mux2i_4_Y_016:62 741.153247
63 mux2i_4_Y_016:62 mux2i_4_Y_016:63 741.153247
64 mux2i_4_Y_016:63 mux2i_4_Y_016:64 741.153247
65 mux2i_4_Y_016:64 u1:A 0
*END
