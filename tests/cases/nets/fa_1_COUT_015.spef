// Written by abceff nets -seed 1
// Case net fa_1_COUT_015: fa_1 COUT driving a htree of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_015"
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

*D_NET fa_1_COUT_015 56.5292511
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_015:1 0.434840393
2 fa_1_COUT_015:2 0.869680787
3 fa_1_COUT_015:3 0.869680787
4 fa_1_COUT_015:4 0.869680787
5 fa_1_COUT_015:5 0.869680787
6 fa_1_COUT_015:6 0.869680787
7 fa_1_COUT_015:7 0.869680787
8 fa_1_COUT_015:8 0.869680787
9 fa_1_COUT_015:9 0.869680787
10 fa_1_COUT_015:10 0.869680787
11 fa_1_COUT_015:11 0.869680787
12 fa_1_COUT_015:12 0.869680787
13 fa_1_COUT_015:13 0.869680787
14 fa_1_COUT_015:14 0.869680787
15 fa_1_COUT_015:15 0.869680787
16 fa_1_COUT_015:16 0.869680787
17 fa_1_COUT_015:17 0.869680787
18 fa_1_COUT_015:18 0.869680787
19 fa_1_COUT_015:19 0.869680787
20 fa_1_COUT_015:20 0.869680787
21 fa_1_COUT_015:21 0.869680787
22 fa_1_COUT_015:22 0.869680787
23 fa_1_COUT_015:23 0.869680787
24 fa_1_COUT_015:24 0.869680787
25 fa_1_COUT_015:25 0.869680787
26 fa_1_COUT_015:26 0.869680787
27 fa_1_COUT_015:27 0.869680787
28 fa_1_COUT_015:28 0.869680787
29 fa_1_COUT_015:29 0.869680787
30 fa_1_COUT_015:30 0.869680787
31 fa_1_COUT_015:31 0.869680787
32 fa_1_COUT_015:32 0.869680787
33 fa_1_COUT_015:33 0.869680787
34 fa_1_COUT_015:34 0.869680787
35 fa_1_COUT_015:35 0.869680787
36 fa_1_COUT_015:36 0.869680787
37 fa_1_COUT_015:37 0.869680787
38 fa_1_COUT_015:38 0.869680787
39 fa_1_COUT_015:39 0.869680787
40 fa_1_COUT_015:40 0.869680787
41 fa_1_COUT_015:41 0.869680787
42 fa_1_COUT_015:42 0.869680787
43 fa_1_COUT_015:43 0.869680787
44 fa_1_COUT_015:44 0.869680787
45 fa_1_COUT_015:45 0.869680787
46 fa_1_COUT_015:46 0.869680787
47 fa_1_COUT_015:47 0.869680787
48 fa_1_COUT_015:48 0.869680787
49 fa_1_COUT_015:49 0.869680787
50 fa_1_COUT_015:50 0.869680787
51 fa_1_COUT_015:51 0.869680787
52 fa_1_COUT_015:52 0.869680787
53 fa_1_COUT_015:53 0.869680787
54 fa_1_COUT_015:54 0.869680787
55 fa_1_COUT_015:55 0.869680787
56 fa_1_COUT_015:56 0.869680787
57 fa_1_COUT_015:57 0.869680787
58 fa_1_COUT_015:58 0.869680787
59 fa_1_COUT_015:59 0.869680787
60 fa_1_COUT_015:60 0.869680787
61 fa_1_COUT_015:61 0.869680787
62 fa_1_COUT_015:62 0.869680787
63 fa_1_COUT_015:63 0.869680787
64 fa_1_COUT_015:64 0.869680787
65 fa_1_COUT_015:65 0.869680787
66 fa_1_COUT_015:66 0.434840393
*RES
1 u0:COUT fa_1_COUT_015:1 0
2 fa_1_COUT_015:1 fa_1_COUT_015:2 746.812973
3 fa_1_COUT_015:2 fa_1_COUT_015:3 746.812973
4 fa_1_COUT_015:3 fa_1_COUT_015:4 746.812973
5 fa_1_COUT_015:4 fa_1_COUT_015:5 746.812973
6 fa_1_COUT_015:5 fa_1_COUT_015:6 746.812973
7 fa_1_COUT_015:6 fa_1_COUT_015:7 746.812973
8 fa_1_COUT_015:7 fa_1_COUT_015:8 746.812973
9 fa_1_COUT_015:8 fa_1_COUT_015:9 746.812973
10 fa_1_COUT_015:9 fa_1_COUT_015:10 746.812973
11 fa_1_COUT_015:10 fa_1_COUT_015:11 746.812973
12 fa_1_COUT_015:11 fa_1_COUT_015:12 746.812973
13 fa_1_COUT_015:12 fa_1_COUT_015:13 746.812973
14 fa_1_COUT_015:13 fa_1_COUT_015:14 746.812973
15 fa_1_COUT_015:14 fa_1_COUT_015:15 746.812973
16 fa_1_COUT_015:15 fa_1_COUT_015:16 746.812973
17 fa_1_COUT_015:16 fa_1_COUT_015:17 746.812973
18 fa_1_COUT_015:17 fa_1_COUT_015:18 746.812973
19 fa_1_COUT_015:18 fa_1_COUT_015:19 746.812973
20 fa_1_COUT_015:19 fa_1_COUT_015:20 746.812973
21 fa_1_COUT_015:20 fa_1_COUT_015:21 746.812973
22 fa_1_COUT_015:21 fa_1_COUT_015:22 746.812973
23 fa_1_COUT_015:22 fa_1_COUT_015:23 746.812973
24 fa_1_COUT_015:23 fa_1_COUT_015:24 746.812973
25 fa_1_COUT_015:24 fa_1_COUT_015:25 746.812973
26 fa_1_COUT_015:25 fa_1_COUT_015:26 746.812973
27 fa_1_COUT_015:26 fa_1_COUT_015:27 746.812973
28 fa_1_COUT_015:27 fa_1_COUT_015:28 746.812973
29 fa_1_COUT_015:28 fa_1_COUT_015:29 746.812973
30 fa_1_COUT_015:29 fa_1_COUT_015:30 746.812973
31 fa_1_COUT_015:30 fa_1_COUT_015:31 746.812973
32 fa_1_COUT_015:31 fa_1_COUT_015:32 746.812973
33 fa_1_COUT_015:32 fa_1_COUT_015:33 746.812973
34 fa_1_COUT_015:33 fa_1_COUT_015:34 746.812973
35 fa_1_COUT_015:34 fa_1_COUT_015:35 746.812973
36 fa_1_COUT_015:35 fa_1_COUT_015:36 746.812973
37 fa_1_COUT_015:36 fa_1_COUT_015:37 746.812973
38 fa_1_COUT_015:37 fa_1_COUT_015:38 746.812973
39 fa_1_COUT_015:38 fa_1_COUT_015:39 746.812973
40 fa_1_COUT_015:39 fa_1_COUT_015:40 746.812973
41 fa_1_COUT_015:40 fa_1_COUT_015:41 746.812973
42 fa_1_COUT_015:41 fa_1_COUT_015:42 746.812973
43 fa_1_COUT_015:42 fa_1_COUT_015:43 746.812973
44 fa_1_COUT_015:43 fa_1_COUT_015:44 746.812973
45 fa_1_COUT_015:44 fa_1_COUT_015:45 746.812973
46 fa_1_COUT_015:45 fa_1_COUT_015:46 746.812973
47 fa_1_COUT_015:46 fa_1_COUT_015:47 746.812973
48 fa_1_COUT_015:47 fa_1_COUT_015:48 746.812973
49 fa_1_COUT_015:48 fa_1_COUT_015:49 746.812973
50 fa_1_COUT_015:49 fa_1_COUT_015:50 746.812973
51 fa_1_COUT_015:50 fa_1_COUT_015:51 746.812973
52 fa_1_COUT_015:51 fa_1_COUT_015:52 746.812973
53 fa_1_COUT_015:52 fa_1_COUT_015:53 746.812973
54 fa_1_COUT_015:53 fa_1_COUT_015:54 746.812973
55 fa_1_COUT_015:54 fa_1_COUT_015:55 746.812973
56 fa_1_COUT_015:55 fa_1_COUT_015:56 746.812973
57 fa_1_COUT_015:56 fa_1_COUT_015:57 746.812973
58 fa_1_COUT_015:57 fa_1_COUT_015:58 746.812973
59 fa_1_COUT_015:58 fa_1_COUT_015:59 746.812973
60 fa_1_COUT_015:59 fa_1_COUT_015:60 746.812973
61 fa_1_COUT_015:60 fa_1_COUT_015:61 746.812973
62 fa_1_COUT_015:61 fa_1_COUT_015:62 746.812973
63 fa_1_COUT_015:62 fa_1_COUT_015:63 746.812973
64 fa_1_COUT_015:63 fa_1_COUT_015:64 746.812973
65 fa_1_COUT_015:64 fa_1_COUT_015:65 746.812973
66 fa_1_COUT_015:65 fa_1_COUT_015:66 746.812973
67 fa_1_COUT_015:66 u1:A 0
*END
