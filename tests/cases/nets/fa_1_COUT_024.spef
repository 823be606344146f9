// Written by abceff nets -seed 1
// Case net fa_1_COUT_024: fa_1 COUT driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_024"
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

*D_NET fa_1_COUT_024 50.5274444
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_024:1 0.38278367
2 fa_1_COUT_024:2 0.76556734
3 fa_1_COUT_024:3 0.76556734
4 fa_1_COUT_024:4 0.76556734
5 fa_1_COUT_024:5 0.76556734
6 fa_1_COUT_024:6 0.76556734
7 fa_1_COUT_024:7 0.76556734
8 fa_1_COUT_024:8 0.76556734
9 fa_1_COUT_024:9 0.76556734
10 fa_1_COUT_024:10 0.76556734
11 fa_1_COUT_024:11 0.76556734
12 fa_1_COUT_024:12 0.76556734
13 fa_1_COUT_024:13 0.76556734
14 fa_1_COUT_024:14 0.76556734
15 fa_1_COUT_024:15 0.76556734
16 fa_1_COUT_024:16 0.76556734
17 fa_1_COUT_024:17 0.76556734
18 fa_1_COUT_024:18 0.76556734
19 fa_1_COUT_024:19 0.76556734
20 fa_1_COUT_024:20 0.76556734
21 fa_1_COUT_024:21 0.76556734
22 fa_1_COUT_024:22 0.76556734
23 fa_1_COUT_024:23 0.76556734
24 fa_1_COUT_024:24 0.76556734
25 fa_1_COUT_024:25 0.76556734
26 fa_1_COUT_024:26 0.76556734
27 fa_1_COUT_024:27 0.76556734
28 fa_1_COUT_024:28 0.76556734
29 fa_1_COUT_024:29 0.76556734
30 fa_1_COUT_024:30 0.76556734
31 fa_1_COUT_024:31 0.76556734
32 fa_1_COUT_024:32 0.76556734
33 fa_1_COUT_024:33 0.76556734
34 fa_1_COUT_024:34 1.12583432
35 fa_1_COUT_024:35 0.743050653
36 fa_1_COUT_024:36 0.743050653
37 fa_1_COUT_024:37 0.743050653
38 fa_1_COUT_024:38 0.743050653
39 fa_1_COUT_024:39 0.743050653
40 fa_1_COUT_024:40 0.743050653
41 fa_1_COUT_024:41 0.743050653
42 fa_1_COUT_024:42 0.743050653
43 fa_1_COUT_024:43 0.743050653
44 fa_1_COUT_024:44 0.743050653
45 fa_1_COUT_024:45 0.743050653
46 fa_1_COUT_024:46 0.743050653
47 fa_1_COUT_024:47 0.743050653
48 fa_1_COUT_024:48 0.743050653
49 fa_1_COUT_024:49 0.743050653
50 fa_1_COUT_024:50 0.743050653
51 fa_1_COUT_024:51 0.371525327
52 fa_1_COUT_024:52 0.743050653
53 fa_1_COUT_024:53 0.743050653
54 fa_1_COUT_024:54 0.743050653
55 fa_1_COUT_024:55 0.743050653
56 fa_1_COUT_024:56 0.743050653
57 fa_1_COUT_024:57 0.743050653
58 fa_1_COUT_024:58 0.743050653
59 fa_1_COUT_024:59 0.743050653
60 fa_1_COUT_024:60 0.743050653
61 fa_1_COUT_024:61 0.743050653
62 fa_1_COUT_024:62 0.743050653
63 fa_1_COUT_024:63 0.743050653
64 fa_1_COUT_024:64 0.743050653
65 fa_1_COUT_024:65 0.743050653
66 fa_1_COUT_024:66 0.743050653
67 fa_1_COUT_024:67 0.743050653
68 fa_1_COUT_024:68 0.371525327
*RES
1 u0:COUT fa_1_COUT_024:1 0
2 fa_1_COUT_024:1 fa_1_COUT_024:2 8.77574723
3 fa_1_COUT_024:2 fa_1_COUT_024:3 8.77574723
4 fa_1_COUT_024:3 fa_1_COUT_024:4 8.77574723
5 fa_1_COUT_024:4 fa_1_COUT_024:5 8.77574723
6 fa_1_COUT_024:5 fa_1_COUT_024:6 8.77574723
7 fa_1_COUT_024:6 fa_1_COUT_024:7 8.77574723
8 fa_1_COUT_024:7 fa_1_COUT_024:8 8.77574723
9 fa_1_COUT_024:8 fa_1_COUT_024:9 8.77574723
10 fa_1_COUT_024:9 fa_1_COUT_024:10 8.77574723
11 fa_1_COUT_024:10 fa_1_COUT_024:11 8.77574723
12 fa_1_COUT_024:11 fa_1_COUT_024:12 8.77574723
13 fa_1_COUT_024:12 fa_1_COUT_024:13 8.77574723
14 fa_1_COUT_024:13 fa_1_COUT_024:14 8.77574723
15 fa_1_COUT_024:14 fa_1_COUT_024:15 8.77574723
16 fa_1_COUT_024:15 fa_1_COUT_024:16 8.77574723
17 fa_1_COUT_024:16 fa_1_COUT_024:17 8.77574723
18 fa_1_COUT_024:17 fa_1_COUT_024:18 8.77574723
19 fa_1_COUT_024:18 fa_1_COUT_024:19 8.77574723
20 fa_1_COUT_024:19 fa_1_COUT_024:20 8.77574723
21 fa_1_COUT_024:20 fa_1_COUT_024:21 8.77574723
22 fa_1_COUT_024:21 fa_1_COUT_024:22 8.77574723
23 fa_1_COUT_024:22 fa_1_COUT_024:23 8.77574723
24 fa_1_COUT_024:23 fa_1_COUT_024:24 8.77574723
25 fa_1_COUT_024:24 fa_1_COUT_024:25 8.77574723
26 fa_1_COUT_024:25 fa_1_COUT_024:26 8.77574723
27 fa_1_COUT_024:26 fa_1_COUT_024:27 8.77574723
28 fa_1_COUT_024:27 fa_1_COUT_024:28 8.77574723
29 fa_1_COUT_024:28 fa_1_COUT_024:29 8.77574723
30 fa_1_COUT_024:29 fa_1_COUT_024:30 8.77574723
31 fa_1_COUT_024:30 fa_1_COUT_024:31 8.77574723
32 fa_1_COUT_024:31 fa_1_COUT_024:32 8.77574723
33 fa_1_COUT_024:32 fa_1_COUT_024:33 8.77574723
34 fa_1_COUT_024:33 fa_1_COUT_024:34 8.77574723
35 fa_1_COUT_024:34 fa_1_COUT_024:35 8.51763702
36 fa_1_COUT_024:35 fa_1_COUT_024:36 8.51763702
37 fa_1_COUT_024:36 fa_1_COUT_024:37 8.51763702
38 fa_1_COUT_024:37 fa_1_COUT_024:38 8.51763702
39 fa_1_COUT_024:38 fa_1_COUT_024:39 8.51763702
40 fa_1_COUT_024:39 fa_1_COUT_024:40 8.51763702
41 fa_1_COUT_024:40 fa_1_COUT_024:41 8.51763702
42 fa_1_COUT_024:41 fa_1_COUT_024:42 8.51763702
43 fa_1_COUT_024:42 fa_1_COUT_024:43 8.51763702
44 fa_1_COUT_024:43 fa_1_COUT_024:44 8.51763702
45 fa_1_COUT_024:44 fa_1_COUT_024:45 8.51763702
46 fa_1_COUT_024:45 fa_1_COUT_024:46 8.51763702
47 fa_1_COUT_024:46 fa_1_COUT_024:47 8.51763702
48 fa_1_COUT_024:47 fa_1_COUT_024:48 8.51763702
49 fa_1_COUT_024:48 fa_1_COUT_024:49 8.51763702
50 fa_1_COUT_024:49 fa_1_COUT_024:50 8.51763702
51 fa_1_COUT_024:50 fa_1_COUT_024:51 8.51763702
52 fa_1_COUT_024:51 u1:A 0
53 fa_1_COUT_024:34 fa_1_COUT_024:52 8.51763702
54 fa_1_COUT_024:52 fa_1_COUT_024:53 8.51763702
55 fa_1_COUT_024:53 fa_1_COUT_024:54 8.51763702
56 fa_1_COUT_024:54 fa_1_COUT_024:55 8.51763702
57 fa_1_COUT_024:55 fa_1_COUT_024:56 8.51763702
58 fa_1_COUT_024:56 fa_1_COUT_024:57 8.51763702
59 fa_1_COUT_024:57 fa_1_COUT_024:58 8.51763702
60 fa_1_COUT_024:58 fa_1_COUT_024:59 8.51763702
61 fa_1_COUT_024:59 fa_1_COUT_024:60 8.51763702
62 fa_1_COUT_024:60 fa_1_COUT_024:61 8.51763702
63 fa_1_COUT_024:61 fa_1_COUT_024:62 8.51763702
64 fa_1_COUT_024:62 fa_1_COUT_024:63 8.51763702
65 fa_1_COUT_024:63 fa_1_COUT_024:64 8.51763702
66 fa_1_COUT_024:64 fa_1_COUT_024:65 8.51763702
67 fa_1_COUT_024:65 fa_1_COUT_024:66 8.51763702
68 fa_1_COUT_024:66 fa_1_COUT_024:67 8.51763702
69 fa_1_COUT_024:67 fa_1_COUT_024:68 8.51763702
70 fa_1_COUT_024:68 u2:A 0
*END
