// Written by abceff nets -seed 1
// Case net clkbuf_8_X_028: clkbuf_8 X driving a star of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_028"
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

*D_NET clkbuf_8_X_028 63.3820185
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_028:1 0.856513764
2 clkbuf_8_X_028:2 0.856513764
3 clkbuf_8_X_028:3 0.856513764
4 clkbuf_8_X_028:4 0.856513764
5 clkbuf_8_X_028:5 0.856513764
6 clkbuf_8_X_028:6 0.856513764
7 clkbuf_8_X_028:7 0.856513764
8 clkbuf_8_X_028:8 0.856513764
9 clkbuf_8_X_028:9 0.856513764
10 clkbuf_8_X_028:10 0.856513764
11 clkbuf_8_X_028:11 0.856513764
12 clkbuf_8_X_028:12 0.856513764
13 clkbuf_8_X_028:13 0.856513764
14 clkbuf_8_X_028:14 0.856513764
15 clkbuf_8_X_028:15 0.856513764
16 clkbuf_8_X_028:16 0.856513764
17 clkbuf_8_X_028:17 0.856513764
18 clkbuf_8_X_028:18 0.856513764
19 clkbuf_8_X_028:19 0.856513764
20 clkbuf_8_X_028:20 0.856513764
21 clkbuf_8_X_028:21 0.856513764
22 clkbuf_8_X_028:22 0.856513764
23 clkbuf_8_X_028:23 0.856513764
24 clkbuf_8_X_028:24 0.856513764
25 clkbuf_8_X_028:25 0.856513764
26 clkbuf_8_X_028:26 0.856513764
27 clkbuf_8_X_028:27 0.856513764
28 clkbuf_8_X_028:28 0.856513764
29 clkbuf_8_X_028:29 0.856513764
30 clkbuf_8_X_028:30 0.856513764
31 clkbuf_8_X_028:31 0.856513764
32 clkbuf_8_X_028:32 0.856513764
33 clkbuf_8_X_028:33 0.856513764
34 clkbuf_8_X_028:34 0.856513764
35 clkbuf_8_X_028:35 0.856513764
36 clkbuf_8_X_028:36 0.856513764
37 clkbuf_8_X_028:37 0.856513764
38 clkbuf_8_X_028:38 0.428256882
39 clkbuf_8_X_028:39 0.856513764
40 clkbuf_8_X_028:40 0.856513764
41 clkbuf_8_X_028:41 0.856513764
42 clkbuf_8_X_028:42 0.856513764
43 clkbuf_8_X_028:43 0.856513764
44 clkbuf_8_X_028:44 0.856513764
45 clkbuf_8_X_028:45 0.856513764
46 clkbuf_8_X_028:46 0.856513764
47 clkbuf_8_X_028:47 0.856513764
48 clkbuf_8_X_028:48 0.856513764
49 clkbuf_8_X_028:49 0.856513764
50 clkbuf_8_X_028:50 0.856513764
51 clkbuf_8_X_028:51 0.856513764
52 clkbuf_8_X_028:52 0.856513764
53 clkbuf_8_X_028:53 0.856513764
54 clkbuf_8_X_028:54 0.856513764
55 clkbuf_8_X_028:55 0.856513764
56 clkbuf_8_X_028:56 0.856513764
57 clkbuf_8_X_028:57 0.856513764
58 clkbuf_8_X_028:58 0.856513764
59 clkbuf_8_X_028:59 0.856513764
60 clkbuf_8_X_028:60 0.856513764
61 clkbuf_8_X_028:61 0.856513764
62 clkbuf_8_X_028:62 0.856513764
63 clkbuf_8_X_028:63 0.856513764
64 clkbuf_8_X_028:64 0.856513764
65 clkbuf_8_X_028:65 0.856513764
66 clkbuf_8_X_028:66 0.856513764
67 clkbuf_8_X_028:67 0.856513764
68 clkbuf_8_X_028:68 0.856513764
69 clkbuf_8_X_028:69 0.856513764
70 clkbuf_8_X_028:70 0.856513764
71 clkbuf_8_X_028:71 0.856513764
72 clkbuf_8_X_028:72 0.856513764
73 clkbuf_8_X_028:73 0.856513764
74 clkbuf_8_X_028:74 0.856513764
75 clkbuf_8_X_028:75 0.428256882
*RES
1 u0:X clkbuf_8_X_028:1 0
2 clkbuf_8_X_028:1 clkbuf_8_X_028:2 735.506177
3 clkbuf_8_X_028:2 clkbuf_8_X_028:3 735.506177
4 clkbuf_8_X_028:3 clkbuf_8_X_028:4 735.506177
5 clkbuf_8_X_028:4 clkbuf_8_X_028:5 735.506177
6 clkbuf_8_X_028:5 clkbuf_8_X_028:6 735.506177
7 clkbuf_8_X_028:6 clkbuf_8_X_028:7 735.506177
8 clkbuf_8_X_028:7 clkbuf_8_X_028:8 735.506177
9 clkbuf_8_X_028:8 clkbuf_8_X_028:9 735.506177
10 clkbuf_8_X_028:9 clkbuf_8_X_028:10 735.506177
11 clkbuf_8_X_028:10 clkbuf_8_X_028:11 735.506177
12 clkbuf_8_X_028:11 clkbuf_8_X_028:12 735.506177
13 clkbuf_8_X_028:12 clkbuf_8_X_028:13 735.506177
14 clkbuf_8_X_028:13 clkbuf_8_X_028:14 735.506177
15 clkbuf_8_X_028:14 clkbuf_8_X_028:15 735.506177
16 clkbuf_8_X_028:15 clkbuf_8_X_028:16 735.506177
17 clkbuf_8_X_028:16 clkbuf_8_X_028:17 735.506177
18 clkbuf_8_X_028:17 clkbuf_8_X_028:18 735.506177
19 clkbuf_8_X_028:18 clkbuf_8_X_028:19 735.506177
20 clkbuf_8_X_028:19 clkbuf_8_X_028:20 735.506177
21 clkbuf_8_X_028:20 clkbuf_8_X_028:21 735.506177
22 clkbuf_8_X_028:21 clkbuf_8_X_028:22 735.506177
23 clkbuf_8_X_028:22 clkbuf_8_X_028:23 735.506177
24 clkbuf_8_X_028:23 clkbuf_8_X_028:24 735.506177
25 clkbuf_8_X_028:24 clkbuf_8_X_028:25 735.506177
26 clkbuf_8_X_028:25 clkbuf_8_X_028:26 735.506177
27 clkbuf_8_X_028:26 clkbuf_8_X_028:27 735.506177
28 clkbuf_8_X_028:27 clkbuf_8_X_028:28 735.506177
29 clkbuf_8_X_028:28 clkbuf_8_X_028:29 735.506177
30 clkbuf_8_X_028:29 clkbuf_8_X_028:30 735.506177
31 clkbuf_8_X_028:30 clkbuf_8_X_028:31 735.506177
32 clkbuf_8_X_028:31 clkbuf_8_X_028:32 735.506177
33 clkbuf_8_X_028:32 clkbuf_8_X_028:33 735.506177
34 clkbuf_8_X_028:33 clkbuf_8_X_028:34 735.506177
35 clkbuf_8_X_028:34 clkbuf_8_X_028:35 735.506177
36 clkbuf_8_X_028:35 clkbuf_8_X_028:36 735.506177
37 clkbuf_8_X_028:36 clkbuf_8_X_028:37 735.506177
38 clkbuf_8_X_028:37 clkbuf_8_X_028:38 735.506177
39 clkbuf_8_X_028:38 u1:B 0
40 clkbuf_8_X_028:1 clkbuf_8_X_028:39 735.506177
41 clkbuf_8_X_028:39 clkbuf_8_X_028:40 735.506177
42 clkbuf_8_X_028:40 clkbuf_8_X_028:41 735.506177
43 clkbuf_8_X_028:41 clkbuf_8_X_028:42 735.506177
44 clkbuf_8_X_028:42 clkbuf_8_X_028:43 735.506177
45 clkbuf_8_X_028:43 clkbuf_8_X_028:44 735.506177
46 clkbuf_8_X_028:44 clkbuf_8_X_028:45 735.506177
47 clkbuf_8_X_028:45 clkbuf_8_X_028:46 735.506177
48 clkbuf_8_X_028:46 clkbuf_8_X_028:47 735.506177
49 clkbuf_8_X_028:47 clkbuf_8_X_028:48 735.506177
50 clkbuf_8_X_028:48 clkbuf_8_X_028:49 735.506177
51 clkbuf_8_X_028:49 clkbuf_8_X_028:50 735.506177
52 clkbuf_8_X_028:50 clkbuf_8_X_028:51 735.506177
53 clkbuf_8_X_028:51 clkbuf_8_X_028:52 735.506177
54 clkbuf_8_X_028:52 clkbuf_8_X_028:53 735.506177
55 clkbuf_8_X_028:53 clkbuf_8_X_028:54 735.506177
56 clkbuf_8_X_028:54 clkbuf_8_X_028:55 735.506177
57 clkbuf_8_X_028:55 clkbuf_8_X_028:56 735.506177
58 clkbuf_8_X_028:56 clkbuf_8_X_028:57 735.506177
59 clkbuf_8_X_028:57 clkbuf_8_X_028:58 735.506177
60 clkbuf_8_X_028:58 clkbuf_8_X_028:59 735.506177
61 clkbuf_8_X_028:59 clkbuf_8_X_028:60 735.506177
62 clkbuf_8_X_028:60 clkbuf_8_X_028:61 735.506177
63 clkbuf_8_X_028:61 clkbuf_8_X_028:62 735.506177
64 clkbuf_8_X_028:62 clkbuf_8_X_028:63 735.506177
65 clkbuf_8_X_028:63 clkbuf_8_X_028:64 735.506177
66 clkbuf_8_X_028:64 clkbuf_8_X_028:65 735.506177
67 clkbuf_8_X_028:65 clkbuf_8_X_028:66 735.506177
68 clkbuf_8_X_028:66 clkbuf_8_X_028:67 735.506177
69 clkbuf_8_X_028:67 clkbuf_8_X_028:68 735.506177
70 clkbuf_8_X_028:68 clkbuf_8_X_028:69 735.506177
71 clkbuf_8_X_028:69 clkbuf_8_X_028:70 735.506177
72 clkbuf_8_X_028:70 clkbuf_8_X_028:71 735.506177
73 clkbuf_8_X_028:71 clkbuf_8_X_028:72 735.506177
74 clkbuf_8_X_028:72 clkbuf_8_X_028:73 735.506177
75 clkbuf_8_X_028:73 clkbuf_8_X_028:74 735.506177
76 clkbuf_8_X_028:74 clkbuf_8_X_028:75 735.506177
77 clkbuf_8_X_028:75 u2:B 0
*END
