// Written by abceff nets -seed 1
// Case net fa_1_COUT_016: fa_1 COUT driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_016"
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

*D_NET fa_1_COUT_016 58.6436448
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_016:1 0.434397369
2 fa_1_COUT_016:2 0.868794738
3 fa_1_COUT_016:3 0.868794738
4 fa_1_COUT_016:4 0.868794738
5 fa_1_COUT_016:5 0.868794738
6 fa_1_COUT_016:6 0.868794738
7 fa_1_COUT_016:7 0.868794738
8 fa_1_COUT_016:8 0.868794738
9 fa_1_COUT_016:9 0.868794738
10 fa_1_COUT_016:10 0.868794738
11 fa_1_COUT_016:11 0.868794738
12 fa_1_COUT_016:12 0.868794738
13 fa_1_COUT_016:13 0.868794738
14 fa_1_COUT_016:14 0.868794738
15 fa_1_COUT_016:15 0.868794738
16 fa_1_COUT_016:16 0.868794738
17 fa_1_COUT_016:17 0.868794738
18 fa_1_COUT_016:18 0.868794738
19 fa_1_COUT_016:19 0.868794738
20 fa_1_COUT_016:20 0.868794738
21 fa_1_COUT_016:21 0.868794738
22 fa_1_COUT_016:22 0.868794738
23 fa_1_COUT_016:23 0.868794738
24 fa_1_COUT_016:24 0.868794738
25 fa_1_COUT_016:25 0.868794738
26 fa_1_COUT_016:26 0.868794738
27 fa_1_COUT_016:27 0.868794738
28 fa_1_COUT_016:28 0.868794738
29 fa_1_COUT_016:29 0.868794738
30 fa_1_COUT_016:30 0.868794738
31 fa_1_COUT_016:31 0.868794738
32 fa_1_COUT_016:32 0.868794738
33 fa_1_COUT_016:33 0.868794738
34 fa_1_COUT_016:34 0.868794738
35 fa_1_COUT_016:35 0.868794738
36 fa_1_COUT_016:36 0.868794738
37 fa_1_COUT_016:37 0.868794738
38 fa_1_COUT_016:38 0.868794738
39 fa_1_COUT_016:39 0.868794738
40 fa_1_COUT_016:40 0.868794738
41 fa_1_COUT_016:41 0.868794738
42 fa_1_COUT_016:42 0.868794738
43 fa_1_COUT_016:43 0.868794738
44 fa_1_COUT_016:44 0.868794738
45 fa_1_COUT_016:45 0.868794738
46 fa_1_COUT_016:46 0.868794738
47 fa_1_COUT_016:47 0.868794738
48 fa_1_COUT_016:48 0.868794738
49 fa_1_COUT_016:49 0.868794738
50 fa_1_COUT_016:50 0.868794738
51 fa_1_COUT_016:51 0.868794738
52 fa_1_COUT_016:52 0.868794738
53 fa_1_COUT_016:53 0.868794738
54 fa_1_COUT_016:54 0.868794738
55 fa_1_COUT_016:55 0.853280546
56 fa_1_COUT_016:56 0.837766355
57 fa_1_COUT_016:57 0.837766355
58 fa_1_COUT_016:58 0.837766355
59 fa_1_COUT_016:59 0.837766355
60 fa_1_COUT_016:60 0.837766355
61 fa_1_COUT_016:61 0.837766355
62 fa_1_COUT_016:62 0.837766355
63 fa_1_COUT_016:63 0.837766355
64 fa_1_COUT_016:64 0.837766355
65 fa_1_COUT_016:65 0.837766355
66 fa_1_COUT_016:66 0.837766355
67 fa_1_COUT_016:67 0.837766355
68 fa_1_COUT_016:68 0.837766355
69 fa_1_COUT_016:69 0.418883177
*RES
1 u0:COUT fa_1_COUT_016:1 0
2 fa_1_COUT_016:1 fa_1_COUT_016:2 746.052104
3 fa_1_COUT_016:2 fa_1_COUT_016:3 746.052104
4 fa_1_COUT_016:3 fa_1_COUT_016:4 746.052104
5 fa_1_COUT_016:4 fa_1_COUT_016:5 746.052104
6 fa_1_COUT_016:5 fa_1_COUT_016:6 746.052104
7 fa_1_COUT_016:6 fa_1_COUT_016:7 746.052104
8 fa_1_COUT_016:7 fa_1_COUT_016:8 746.052104
9 fa_1_COUT_016:8 fa_1_COUT_016:9 746.052104
10 fa_1_COUT_016:9 fa_1_COUT_016:10 746.052104
11 fa_1_COUT_016:10 fa_1_COUT_016:11 746.052104
12 fa_1_COUT_016:11 fa_1_COUT_016:12 746.052104
13 fa_1_COUT_016:12 fa_1_COUT_016:13 746.052104
14 fa_1_COUT_016:13 fa_1_COUT_016:14 746.052104
15 fa_1_COUT_016:14 fa_1_COUT_016:15 746.052104
16 fa_1_COUT_016:15 fa_1_COUT_016:16 746.052104
17 fa_1_COUT_016:16 fa_1_COUT_016:17 746.052104
18 fa_1_COUT_016:17 fa_1_COUT_016:18 746.052104
19 fa_1_COUT_016:18 fa_1_COUT_016:19 746.052104
20 fa_1_COUT_016:19 fa_1_COUT_016:20 746.052104
21 fa_1_COUT_016:20 fa_1_COUT_016:21 746.052104
22 fa_1_COUT_016:21 fa_1_COUT_016:22 746.052104
23 fa_1_COUT_016:22 fa_1_COUT_016:23 746.052104
24 fa_1_COUT_016:23 fa_1_COUT_016:24 746.052104
25 fa_1_COUT_016:24 fa_1_COUT_016:25 746.052104
26 fa_1_COUT_016:25 fa_1_COUT_016:26 746.052104
27 fa_1_COUT_016:26 fa_1_COUT_016:27 746.052104
28 fa_1_COUT_016:27 fa_1_COUT_016:28 746.052104
29 fa_1_COUT_016:28 fa_1_COUT_016:29 746.052104
30 fa_1_COUT_016:29 fa_1_COUT_016:30 746.052104
31 fa_1_COUT_016:30 fa_1_COUT_016:31 746.052104
32 fa_1_COUT_016:31 fa_1_COUT_016:32 746.052104
33 fa_1_COUT_016:32 fa_1_COUT_016:33 746.052104
34 fa_1_COUT_016:33 fa_1_COUT_016:34 746.052104
35 fa_1_COUT_016:34 fa_1_COUT_016:35 746.052104
36 fa_1_COUT_016:35 fa_1_COUT_016:36 746.052104
37 fa_1_COUT_016:36 fa_1_COUT_016:37 746.052104
38 fa_1_COUT_016:37 fa_1_COUT_016:38 746.052104
39 fa_1_COUT_016:38 fa_1_COUT_016:39 746.052104
40 fa_1_COUT_016:39 fa_1_COUT_016:40 746.052104
41 fa_1_COUT_016:40 fa_1_COUT_016:41 746.052104
42 fa_1_COUT_016:41 fa_1_COUT_016:42 746.052104
43 fa_1_COUT_016:42 fa_1_COUT_016:43 746.052104
44 fa_1_COUT_016:43 fa_1_COUT_016:44 746.052104
45 fa_1_COUT_016:44 fa_1_COUT_016:45 746.052104
46 fa_1_COUT_016:45 fa_1_COUT_016:46 746.052104
47 fa_1_COUT_016:46 fa_1_COUT_016:47 746.052104
48 fa_1_COUT_016:47 fa_1_COUT_016:48 746.052104
49 fa_1_COUT_016:48 fa_1_COUT_016:49 746.052104
50 fa_1_COUT_016:49 fa_1_COUT_016:50 746.052104
51 fa_1_COUT_016:50 fa_1_COUT_016:51 746.052104
52 fa_1_COUT_016:51 fa_1_COUT_016:52 746.052104
53 fa_1_COUT_016:52 fa_1_COUT_016:53 746.052104
54 fa_1_COUT_016:53 fa_1_COUT_016:54 746.052104
55 fa_1_COUT_016:54 fa_1_COUT_016:55 746.052104
56 fa_1_COUT_016:55 fa_1_COUT_016:56 719.407386
57 fa_1_COUT_016:56 fa_1_COUT_016:57 719.407386
58 fa_1_COUT_016:57 fa_1_COUT_016:58 719.407386
59 fa_1_COUT_016:58 fa_1_COUT_016:59 719.407386
60 fa_1_COUT_016:59 fa_1_COUT_016:60 719.407386
61 fa_1_COUT_016:60 fa_1_COUT_016:61 719.407386
62 fa_1_COUT_016:61 fa_1_COUT_016:62 719.407386
63 fa_1_COUT_016:62 fa_1_COUT_016:63 719.407386
64 fa_1_COUT_016:63 fa_1_COUT_016:64 719.407386
65 fa_1_COUT_016:64 fa_1_COUT_016:65 719.407386
66 fa_1_COUT_016:65 fa_1_COUT_016:66 719.407386
67 fa_1_COUT_016:66 fa_1_COUT_016:67 719.407386
68 fa_1_COUT_016:67 fa_1_COUT_016:68 719.407386
69 fa_1_COUT_016:68 fa_1_COUT_016:69 719.407386
70 fa_1_COUT_016:69 u1:B 0
*END
