// Written by abceff nets -seed 1
// Case net clkbuf_8_X_022: clkbuf_8 X driving a star of fanout 1 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "clkbuf_8_X_022"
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

*D_NET clkbuf_8_X_022 56.1191559
*CONN
*I u0:X O *D sky130_fd_sc_hd__clkbuf_8
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 clkbuf_8_X_022:1 0.38437778
2 clkbuf_8_X_022:2 0.76875556
3 clkbuf_8_X_022:3 0.76875556
4 clkbuf_8_X_022:4 0.76875556
5 clkbuf_8_X_022:5 0.76875556
6 clkbuf_8_X_022:6 0.76875556
7 clkbuf_8_X_022:7 0.76875556
8 clkbuf_8_X_022:8 0.76875556
9 clkbuf_8_X_022:9 0.76875556
10 clkbuf_8_X_022:10 0.76875556
11 clkbuf_8_X_022:11 0.76875556
12 clkbuf_8_X_022:12 0.76875556
13 clkbuf_8_X_022:13 0.76875556
14 clkbuf_8_X_022:14 0.76875556
15 clkbuf_8_X_022:15 0.76875556
16 clkbuf_8_X_022:16 0.76875556
17 clkbuf_8_X_022:17 0.76875556
18 clkbuf_8_X_022:18 0.76875556
19 clkbuf_8_X_022:19 0.76875556
20 clkbuf_8_X_022:20 0.76875556
21 clkbuf_8_X_022:21 0.76875556
22 clkbuf_8_X_022:22 0.76875556
23 clkbuf_8_X_022:23 0.76875556
24 clkbuf_8_X_022:24 0.76875556
25 clkbuf_8_X_022:25 0.76875556
26 clkbuf_8_X_022:26 0.76875556
27 clkbuf_8_X_022:27 0.76875556
28 clkbuf_8_X_022:28 0.76875556
29 clkbuf_8_X_022:29 0.76875556
30 clkbuf_8_X_022:30 0.76875556
31 clkbuf_8_X_022:31 0.76875556
32 clkbuf_8_X_022:32 0.76875556
33 clkbuf_8_X_022:33 0.76875556
34 clkbuf_8_X_022:34 0.76875556
35 clkbuf_8_X_022:35 0.76875556
36 clkbuf_8_X_022:36 0.76875556
37 clkbuf_8_X_022:37 0.76875556
38 clkbuf_8_X_022:38 0.76875556
39 clkbuf_8_X_022:39 0.76875556
40 clkbuf_8_X_022:40 0.76875556
41 clkbuf_8_X_022:41 0.76875556
42 clkbuf_8_X_022:42 0.76875556
43 clkbuf_8_X_022:43 0.76875556
44 clkbuf_8_X_022:44 0.76875556
45 clkbuf_8_X_022:45 0.76875556
46 clkbuf_8_X_022:46 0.76875556
47 clkbuf_8_X_022:47 0.76875556
48 clkbuf_8_X_022:48 0.76875556
49 clkbuf_8_X_022:49 0.76875556
50 clkbuf_8_X_022:50 0.76875556
51 clkbuf_8_X_022:51 0.76875556
52 clkbuf_8_X_022:52 0.76875556
53 clkbuf_8_X_022:53 0.76875556
54 clkbuf_8_X_022:54 0.76875556
55 clkbuf_8_X_022:55 0.76875556
56 clkbuf_8_X_022:56 0.76875556
57 clkbuf_8_X_022:57 0.76875556
58 clkbuf_8_X_022:58 0.76875556
59 clkbuf_8_X_022:59 0.76875556
60 clkbuf_8_X_022:60 0.76875556
61 clkbuf_8_X_022:61 0.76875556
62 clkbuf_8_X_022:62 0.76875556
63 clkbuf_8_X_022:63 0.76875556
64 clkbuf_8_X_022:64 0.76875556
65 clkbuf_8_X_022:65 0.76875556
66 clkbuf_8_X_022:66 0.76875556
67 clkbuf_8_X_022:67 0.76875556
68 clkbuf_8_X_022:68 0.76875556
69 clkbuf_8_X_022:69 0.76875556
70 clkbuf_8_X_022:70 0.76875556
71 clkbuf_8_X_022:71 0.76875556
72 clkbuf_8_X_022:72 0.76875556
73 clkbuf_8_X_022:73 0.76875556
74 clkbuf_8_X_022:74 0.38437778
*RES
1 u0:X clkbuf_8_X_022:1 0
2 clkbuf_8_X_022:1 clkbuf_8_X_022:2 8.812294
3 clkbuf_8_X_022:2 clkbuf_8_X_022:3 8.812294
4 clkbuf_8_X_022:3 clkbuf_8_X_022:4 8.812294
5 clkbuf_8_X_022:4 clkbuf_8_X_022:5 8.812294
6 clkbuf_8_X_022:5 clkbuf_8_X_022:6 8.812294
7 clkbuf_8_X_022:6 clkbuf_8_X_022:7 8.812294
8 clkbuf_8_X_022:7 clkbuf_8_X_022:8 8.812294
9 clkbuf_8_X_022:8 clkbuf_8_X_022:9 8.812294
10 clkbuf_8_X_022:9 clkbuf_8_X_022:10 8.812294
11 clkbuf_8_X_022:10 clkbuf_8_X_022:11 8.812294
12 clkbuf_8_X_022:11 clkbuf_8_X_022:12 8.812294
13 clkbuf_8_X_022:12 clkbuf_8_X_022:13 8.812294
14 clkbuf_8_X_022:13 clkbuf_8_X_022:14 8.812294
15 clkbuf_8_X_022:14 clkbuf_8_X_022:15 8.812294
16 clkbuf_8_X_022:15 clkbuf_8_X_022:16 8.812294
17 clkbuf_8_X_022:16 clkbuf_8_X_022:17 8.812294
18 clkbuf_8_X_022:17 clkbuf_8_X_022:18 8.812294
19 clkbuf_8_X_022:18 clkbuf_8_X_022:19 8.812294
20 clkbuf_8_X_022:19 clkbuf_8_X_022:20 8.812294
21 clkbuf_8_X_022:20 clkbuf_8_X_022:21 8.812294
22 clkbuf_8_X_022:21 clkbuf_8_X_022:22 8.812294
23 clkbuf_8_X_022:22 clkbuf_8_X_022:23 8.812294
24 clkbuf_8_X_022:23 clkbuf_8_X_022:24 8.812294
25 clkbuf_8_X_022:24 clkbuf_8_X_022:25 8.812294
26 clkbuf_8_X_022:25 clkbuf_8_X_022:26 8.812294
27 clkbuf_8_X_022:26 clkbuf_8_X_022:27 8.812294
28 clkbuf_8_X_022:27 clkbuf_8_X_022:28 8.812294
29 clkbuf_8_X_022:28 clkbuf_8_X_022:29 8.812294
30 clkbuf_8_X_022:29 clkbuf_8_X_022:30 8.812294
31 clkbuf_8_X_022:30 clkbuf_8_X_022:31 8.812294
32 clkbuf_8_X_022:31 clkbuf_8_X_022:32 8.812294
33 clkbuf_8_X_022:32 clkbuf_8_X_022:33 8.812294
34 clkbuf_8_X_022:33 clkbuf_8_X_022:34 8.812294
35 clkbuf_8_X_022:34 clkbuf_8_X_022:35 8.812294
36 clkbuf_8_X_022:35 clkbuf_8_X_022:36 8.812294
37 clkbuf_8_X_022:36 clkbuf_8_X_022:37 8.812294
38 clkbuf_8_X_022:37 clkbuf_8_X_022:38 8.812294
39 clkbuf_8_X_022:38 clkbuf_8_X_022:39 8.812294
40 clkbuf_8_X_022:39 clkbuf_8_X_022:40 8.812294
41 clkbuf_8_X_022:40 clkbuf_8_X_022:41 8.812294
42 clkbuf_8_X_022:41 clkbuf_8_X_022:42 8.812294
43 clkbuf_8_X_022:42 clkbuf_8_X_022:43 8.812294
44 clkbuf_8_X_022:43 clkbuf_8_X_022:44 8.812294
45 clkbuf_8_X_022:44 clkbuf_8_X_022:45 8.812294
46 clkbuf_8_X_022:45 clkbuf_8_X_022:46 8.812294
47 clkbuf_8_X_022:46 clkbuf_8_X_022:47 8.812294
48 clkbuf_8_X_022:47 clkbuf_8_X_022:48 8.812294
49 clkbuf_8_X_022:48 clkbuf_8_X_022:49 8.812294
50 clkbuf_8_X_022:49 clkbuf_8_X_022:50 8.812294
51 clkbuf_8_X_022:50 clkbuf_8_X_022:51 8.812294
52 clkbuf_8_X_022:51 clkbuf_8_X_022:52 8.812294
53 clkbuf_8_X_022:52 clkbuf_8_X_022:53 8.812294
54 clkbuf_8_X_022:53 clkbuf_8_X_022:54 8.812294
55 clkbuf_8_X_022:54 clkbuf_8_X_022:55 8.812294
56 clkbuf_8_X_022:55 clkbuf_8_X_022:56 8.812294
57 clkbuf_8_X_022:56 clkbuf_8_X_022:57 8.812294
58 clkbuf_8_X_022:57 clkbuf_8_X_022:58 8.812294
59 clkbuf_8_X_022:58 clkbuf_8_X_022:59 8.812294
60 clkbuf_8_X_022:59 clkbuf_8_X_022:60 8.812294
61 clkbuf_8_X_022:60 clkbuf_8_X_022:61 8.812294
62 clkbuf_8_X_022:61 clkbuf_8_X_022:62 8.812294
63 clkbuf_8_X_022:62 clkbuf_8_X_022:63 8.812294
64 clkbuf_8_X_022:63 clkbuf_8_X_022:64 8.812294
65 clkbuf_8_X_022:64 clkbuf_8_X_022:65 8.812294
66 clkbuf_8_X_022:65 clkbuf_8_X_022:66 8.812294
67 clkbuf_8_X_022:66 clkbuf_8_X_022:67 8.812294
68 clkbuf_8_X_022:67 clkbuf_8_X_022:68 8.812294
69 clkbuf_8_X_022:68 clkbuf_8_X_022:69 8.812294
70 clkbuf_8_X_022:69 clkbuf_8_X_022:70 8.812294
71 clkbuf_8_X_022:70 clkbuf_8_X_022:71 8.812294
72 clkbuf_8_X_022:71 clkbuf_8_X_022:72 8.812294
73 clkbuf_8_X_022:72 clkbuf_8_X_022:73 8.812294
74 clkbuf_8_X_022:73 clkbuf_8_X_022:74 8.812294
75 clkbuf_8_X_022:74 u1:B 0
*END
