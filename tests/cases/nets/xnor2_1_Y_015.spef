// Written by abceff nets -seed 1
// Case net xnor2_1_Y_015: xnor2_1 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_015"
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

*D_NET xnor2_1_Y_015 59.6896969
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 xnor2_1_Y_015:1 0.426354978
2 xnor2_1_Y_015:2 0.852709956
3 xnor2_1_Y_015:3 0.852709956
4 xnor2_1_Y_015:4 0.852709956
5 xnor2_1_Y_015:5 0.852709956
6 xnor2_1_Y_015:6 0.852709956
7 xnor2_1_Y_015:7 0.852709956
8 xnor2_1_Y_015:8 0.852709956
9 xnor2_1_Y_015:9 0.852709956
10 xnor2_1_Y_015:10 0.852709956
11 xnor2_1_Y_015:11 0.852709956
12 xnor2_1_Y_015:12 0.852709956
13 xnor2_1_Y_015:13 0.852709956
14 xnor2_1_Y_015:14 0.852709956
15 xnor2_1_Y_015:15 0.852709956
16 xnor2_1_Y_015:16 0.852709956
17 xnor2_1_Y_015:17 0.852709956
18 xnor2_1_Y_015:18 0.852709956
19 xnor2_1_Y_015:19 0.852709956
20 xnor2_1_Y_015:20 0.852709956
21 xnor2_1_Y_015:21 0.852709956
22 xnor2_1_Y_015:22 0.852709956
23 xnor2_1_Y_015:23 0.852709956
24 xnor2_1_Y_015:24 0.852709956
25 xnor2_1_Y_015:25 0.852709956
26 xnor2_1_Y_015:26 0.852709956
27 xnor2_1_Y_015:27 0.852709956
28 xnor2_1_Y_015:28 0.852709956
29 xnor2_1_Y_015:29 0.852709956
30 xnor2_1_Y_015:30 0.852709956
31 xnor2_1_Y_015:31 0.852709956
32 xnor2_1_Y_015:32 0.852709956
33 xnor2_1_Y_015:33 0.852709956
34 xnor2_1_Y_015:34 0.852709956
35 xnor2_1_Y_015:35 0.852709956
36 xnor2_1_Y_015:36 1.25537855
37 xnor2_1_Y_015:37 0.829023568
38 xnor2_1_Y_015:38 0.829023568
39 xnor2_1_Y_015:39 0.829023568
40 xnor2_1_Y_015:40 0.829023568
41 xnor2_1_Y_015:41 0.829023568
42 xnor2_1_Y_015:42 0.829023568
43 xnor2_1_Y_015:43 0.829023568
44 xnor2_1_Y_015:44 0.829023568
45 xnor2_1_Y_015:45 0.829023568
46 xnor2_1_Y_015:46 0.829023568
47 xnor2_1_Y_015:47 0.829023568
48 xnor2_1_Y_015:48 0.829023568
49 xnor2_1_Y_015:49 0.829023568
50 xnor2_1_Y_015:50 0.829023568
51 xnor2_1_Y_015:51 0.829023568
52 xnor2_1_Y_015:52 0.829023568
53 xnor2_1_Y_015:53 0.829023568
54 xnor2_1_Y_015:54 0.414511784
55 xnor2_1_Y_015:55 0.829023568
56 xnor2_1_Y_015:56 0.829023568
57 xnor2_1_Y_015:57 0.829023568
58 xnor2_1_Y_015:58 0.829023568
59 xnor2_1_Y_015:59 0.829023568
60 xnor2_1_Y_015:60 0.829023568
61 xnor2_1_Y_015:61 0.829023568
62 xnor2_1_Y_015:62 0.829023568
63 xnor2_1_Y_015:63 0.829023568
64 xnor2_1_Y_015:64 0.829023568
65 xnor2_1_Y_015:65 0.829023568
66 xnor2_1_Y_015:66 0.829023568
67 xnor2_1_Y_015:67 0.829023568
68 xnor2_1_Y_015:68 0.829023568
69 xnor2_1_Y_015:69 0.829023568
70 xnor2_1_Y_015:70 0.829023568
71 xnor2_1_Y_015:71 0.829023568
72 xnor2_1_Y_015:72 0.414511784
*RES
1 u0:Y xnor2_1_Y_015:1 0
2 xnor2_1_Y_015:1 xnor2_1_Y_015:2 732.239768
3 xnor2_1_Y_015:2 xnor2_1_Y_015:3 732.239768
4 xnor2_1_Y_015:3 xnor2_1_Y_015:4 732.239768
5 xnor2_1_Y_015:4 xnor2_1_Y_015:5 732.239768
6 xnor2_1_Y_015:5 xnor2_1_Y_015:6 732.239768
7 xnor2_1_Y_015:6 xnor2_1_Y_015:7 732.239768
8 xnor2_1_Y_015:7 xnor2_1_Y_015:8 732.239768
9 xnor2_1_Y_015:8 xnor2_1_Y_015:9 732.239768
10 xnor2_1_Y_015:9 xnor2_1_Y_015:10 732.239768
11 xnor2_1_Y_015:10 xnor2_1_Y_015:11 732.239768
12 xnor2_1_Y_015:11 xnor2_1_Y_015:12 732.239768
13 xnor2_1_Y_015:12 xnor2_1_Y_015:13 732.239768
14 xnor2_1_Y_015:13 xnor2_1_Y_015:14 732.239768
15 xnor2_1_Y_015:14 xnor2_1_Y_015:15 732.239768
16 xnor2_1_Y_015:15 xnor2_1_Y_015:16 732.239768
17 xnor2_1_Y_015:16 xnor2_1_Y_015:17 732.239768
18 xnor2_1_Y_015:17 xnor2_1_Y_015:18 732.239768
19 xnor2_1_Y_015:18 xnor2_1_Y_015:19 732.239768
20 xnor2_1_Y_015:19 xnor2_1_Y_015:20 732.239768
21 xnor2_1_Y_015:20 xnor2_1_Y_015:21 732.239768
22 xnor2_1_Y_015:21 xnor2_1_Y_015:22 732.239768
23 xnor2_1_Y_015:22 xnor2_1_Y_015:23 732.239768
24 xnor2_1_Y_015:23 xnor2_1_Y_015:24 732.239768
25 xnor2_1_Y_015:24 xnor2_1_Y_015:25 732.239768
26 xnor2_1_Y_015:25 xnor2_1_Y_015:26 732.239768
27 xnor2_1_Y_015:26 xnor2_1_Y_015:27 732.239768
28 xnor2_1_Y_015:27 xnor2_1_Y_015:28 732.239768
29 xnor2_1_Y_015:28 xnor2_1_Y_015:29 732.239768
30 xnor2_1_Y_015:29 xnor2_1_Y_015:30 732.239768
31 xnor2_1_Y_015:30 xnor2_1_Y_015:31 732.239768
32 xnor2_1_Y_015:31 xnor2_1_Y_015:32 732.239768
33 xnor2_1_Y_015:32 xnor2_1_Y_015:33 732.239768
34 xnor2_1_Y_015:33 xnor2_1_Y_015:34 732.239768
35 xnor2_1_Y_015:34 xnor2_1_Y_015:35 732.239768
36 xnor2_1_Y_015:35 xnor2_1_Y_015:36 732.239768
37 xnor2_1_Y_015:36 xnor2_1_Y_015:37 711.899774
38 xnor2_1_Y_015:37 xnor2_1_Y_015:38 711.899774
39 xnor2_1_Y_015:38 xnor2_1_Y_015:39 711.899774
40 xnor2_1_Y_015:39 xnor2_1_Y_015:40 711.899774
41 xnor2_1_Y_015:40 xnor2_1_Y_015:41 711.899774
42 xnor2_1_Y_015:41 xnor2_1_Y_015:42 711.899774
43 xnor2_1_Y_015:42 xnor2_1_Y_015:43 711.899774
44 xnor2_1_Y_015:43 xnor2_1_Y_015:44 711.899774
45 xnor2_1_Y_015:44 xnor2_1_Y_015:45 711.899774
46 xnor2_1_Y_015:45 xnor2_1_Y_015:46 711.899774
47 xnor2_1_Y_015:46 xnor2_1_Y_015:47 711.899774
48 xnor2_1_Y_015:47 xnor2_1_Y_015:48 711.899774
49 xnor2_1_Y_015:48 xnor2_1_Y_015:49 711.899774
50 xnor2_1_Y_015:49 xnor2_1_Y_015:50 711.899774
51 xnor2_1_Y_015:50 xnor2_1_Y_015:51 711.899774
52 xnor2_1_Y_015:51 xnor2_1_Y_015:52 711.899774
53 xnor2_1_Y_015:52 xnor2_1_Y_015:53 711.899774
54 xnor2_1_Y_015:53 xnor2_1_Y_015:54 711.899774
55 xnor2_1_Y_015:54 u1:A 0
56 xnor2_1_Y_015:36 xnor2_1_Y_015:55 711.899774
57 xnor2_1_Y_015:55 xnor2_1_Y_015:56 711.899774
58 xnor2_1_Y_015:56 xnor2_1_Y_015:57 711.899774
59 xnor2_1_Y_015:57 xnor2_1_Y_015:58 711.899774
60 xnor2_1_Y_015:58 xnor2_1_Y_015:59 711.899774
61 xnor2_1_Y_015:59 xnor2_1_Y_015:60 711.899774
62 xnor2_1_Y_015:60 xnor2_1_Y_015:61 711.899774
63 xnor2_1_Y_015:61 xnor2_1_Y_015:62 711.899774
64 xnor2_1_Y_015:62 xnor2_1_Y_015:63 711.899774
65 xnor2_1_Y_015:63 xnor2_1_Y_015:64 711.899774
66 xnor2_1_Y_015:64 xnor2_1_Y_015:65 711.899774
67 xnor2_1_Y_015:65 xnor2_1_Y_015:66 711.899774
68 xnor2_1_Y_015:66 xnor2_1_Y_015:67 711.899774
69 xnor2_1_Y_015:67 xnor2_1_Y_015:68 711.899774
70 xnor2_1_Y_015:68 xnor2_1_Y_015:69 711.899774
71 xnor2_1_Y_015:69 xnor2_1_Y_015:70 711.899774
72 xnor2_1_Y_015:70 xnor2_1_Y_015:71 711.899774
73 xnor2_1_Y_015:71 xnor2_1_Y_015:72 711.899774
74 xnor2_1_Y_015:72 u2:C 0
*END
