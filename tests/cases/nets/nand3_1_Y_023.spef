// Written by abceff nets -seed 1
// Case net nand3_1_Y_023: nand3_1 Y driving a chain of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand3_1_Y_023"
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

*D_NET nand3_1_Y_023 57.7800553
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__xnor2_1
*I u4:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 nand3_1_Y_023:1 0.424853348
2 nand3_1_Y_023:2 0.849706695
3 nand3_1_Y_023:3 0.849706695
4 nand3_1_Y_023:4 0.849706695
5 nand3_1_Y_023:5 0.849706695
6 nand3_1_Y_023:6 0.849706695
7 nand3_1_Y_023:7 0.849706695
8 nand3_1_Y_023:8 0.849706695
9 nand3_1_Y_023:9 0.849706695
10 nand3_1_Y_023:10 0.849706695
11 nand3_1_Y_023:11 0.849706695
12 nand3_1_Y_023:12 0.849706695
13 nand3_1_Y_023:13 0.849706695
14 nand3_1_Y_023:14 0.849706695
15 nand3_1_Y_023:15 0.849706695
16 nand3_1_Y_023:16 0.849706695
17 nand3_1_Y_023:17 0.849706695
18 nand3_1_Y_023:18 0.849706695
19 nand3_1_Y_023:19 0.849706695
20 nand3_1_Y_023:20 0.849706695
21 nand3_1_Y_023:21 0.849706695
22 nand3_1_Y_023:22 0.849706695
23 nand3_1_Y_023:23 0.849706695
24 nand3_1_Y_023:24 0.849706695
25 nand3_1_Y_023:25 0.849706695
26 nand3_1_Y_023:26 0.849706695
27 nand3_1_Y_023:27 0.849706695
28 nand3_1_Y_023:28 0.849706695
29 nand3_1_Y_023:29 0.849706695
30 nand3_1_Y_023:30 0.849706695
31 nand3_1_Y_023:31 0.849706695
32 nand3_1_Y_023:32 0.849706695
33 nand3_1_Y_023:33 0.849706695
34 nand3_1_Y_023:34 0.849706695
35 nand3_1_Y_023:35 0.849706695
36 nand3_1_Y_023:36 0.849706695
37 nand3_1_Y_023:37 0.849706695
38 nand3_1_Y_023:38 0.849706695
39 nand3_1_Y_023:39 0.849706695
40 nand3_1_Y_023:40 0.849706695
41 nand3_1_Y_023:41 0.849706695
42 nand3_1_Y_023:42 0.849706695
43 nand3_1_Y_023:43 0.849706695
44 nand3_1_Y_023:44 0.849706695
45 nand3_1_Y_023:45 0.849706695
46 nand3_1_Y_023:46 0.849706695
47 nand3_1_Y_023:47 0.849706695
48 nand3_1_Y_023:48 0.849706695
49 nand3_1_Y_023:49 0.849706695
50 nand3_1_Y_023:50 0.849706695
51 nand3_1_Y_023:51 0.849706695
52 nand3_1_Y_023:52 0.849706695
53 nand3_1_Y_023:53 0.849706695
54 nand3_1_Y_023:54 0.849706695
55 nand3_1_Y_023:55 0.849706695
56 nand3_1_Y_023:56 0.849706695
57 nand3_1_Y_023:57 0.849706695
58 nand3_1_Y_023:58 0.849706695
59 nand3_1_Y_023:59 0.849706695
60 nand3_1_Y_023:60 0.849706695
61 nand3_1_Y_023:61 0.849706695
62 nand3_1_Y_023:62 0.849706695
63 nand3_1_Y_023:63 0.849706695
64 nand3_1_Y_023:64 0.849706695
65 nand3_1_Y_023:65 0.849706695
66 nand3_1_Y_023:66 0.849706695
67 nand3_1_Y_023:67 0.849706695
68 nand3_1_Y_023:68 0.849706695
69 nand3_1_Y_023:69 0.424853348
*RES
1 u0:Y nand3_1_Y_023:1 0
2 nand3_1_Y_023:1 nand3_1_Y_023:2 729.660805
3 nand3_1_Y_023:2 nand3_1_Y_023:3 729.660805
4 nand3_1_Y_023:3 nand3_1_Y_023:4 729.660805
5 nand3_1_Y_023:4 nand3_1_Y_023:5 729.660805
6 nand3_1_Y_023:5 nand3_1_Y_023:6 729.660805
7 nand3_1_Y_023:6 nand3_1_Y_023:7 729.660805
8 nand3_1_Y_023:7 nand3_1_Y_023:8 729.660805
9 nand3_1_Y_023:8 nand3_1_Y_023:9 729.660805
10 nand3_1_Y_023:9 nand3_1_Y_023:10 729.660805
11 nand3_1_Y_023:10 nand3_1_Y_023:11 729.660805
12 nand3_1_Y_023:11 nand3_1_Y_023:12 729.660805
13 nand3_1_Y_023:12 nand3_1_Y_023:13 729.660805
14 nand3_1_Y_023:13 nand3_1_Y_023:14 729.660805
15 nand3_1_Y_023:14 nand3_1_Y_023:15 729.660805
16 nand3_1_Y_023:15 nand3_1_Y_023:16 729.660805
17 nand3_1_Y_023:16 nand3_1_Y_023:17 729.660805
18 nand3_1_Y_023:17 nand3_1_Y_023:18 729.660805
19 nand3_1_Y_023:18 u1:B 0
20 nand3_1_Y_023:18 nand3_1_Y_023:19 729.660805
21 nand3_1_Y_023:19 nand3_1_Y_023:20 729.660805
22 nand3_1_Y_023:20 nand3_1_Y_023:21 729.660805
23 nand3_1_Y_023:21 nand3_1_Y_023:22 729.660805
24 nand3_1_Y_023:22 nand3_1_Y_023:23 729.660805
25 nand3_1_Y_023:23 nand3_1_Y_023:24 729.660805
26 nand3_1_Y_023:24 nand3_1_Y_023:25 729.660805
27 nand3_1_Y_023:25 nand3_1_Y_023:26 729.660805
28 nand3_1_Y_023:26 nand3_1_Y_023:27 729.660805
29 nand3_1_Y_023:27 nand3_1_Y_023:28 729.660805
30 nand3_1_Y_023:28 nand3_1_Y_023:29 729.660805
31 nand3_1_Y_023:29 nand3_1_Y_023:30 729.660805
32 nand3_1_Y_023:30 nand3_1_Y_023:31 729.660805
33 nand3_1_Y_023:31 nand3_1_Y_023:32 729.660805
34 nand3_1_Y_023:32 nand3_1_Y_023:33 729.660805
35 nand3_1_Y_023:33 nand3_1_Y_023:34 729.660805
36 nand3_1_Y_023:34 nand3_1_Y_023:35 729.660805
37 nand3_1_Y_023:35 u2:B 0
38 nand3_1_Y_023:35 nand3_1_Y_023:36 729.660805
39 nand3_1_Y_023:36 nand3_1_Y_023:37 729.660805
40 nand3_1_Y_023:37 nand3_1_Y_023:38 729.660805
41 nand3_1_Y_023:38 nand3_1_Y_023:39 729.660805
42 nand3_1_Y_023:39 nand3_1_Y_023:40 729.660805
43 nand3_1_Y_023:40 nand3_1_Y_023:41 729.660805
44 nand3_1_Y_023:41 nand3_1_Y_023:42 729.660805
45 nand3_1_Y_023:42 nand3_1_Y_023:43 729.660805
46 nand3_1_Y_023:43 nand3_1_Y_023:44 729.660805
47 nand3_1_Y_023:44 nand3_1_Y_023:45 729.660805
48 nand3_1_Y_023:45 nand3_1_Y_023:46 729.660805
49 nand3_1_Y_023:46 nand3_1_Y_023:47 729.660805
50 nand3_1_Y_023:47 nand3_1_Y_023:48 729.660805
51 nand3_1_Y_023:48 nand3_1_Y_023:49 729.660805
52 nand3_1_Y_023:49 nand3_1_Y_023:50 729.660805
53 nand3_1_Y_023:50 nand3_1_Y_023:51 729.660805
54 nand3_1_Y_023:51 nand3_1_Y_023:52 729.660805
55 nand3_1_Y_023:52 u3:A 0
56 nand3_1_Y_023:52 nand3_1_Y_023:53 729.660805
57 nand3_1_Y_023:53 nand3_1_Y_023:54 729.660805
58 nand3_1_Y_023:54 nand3_1_Y_023:55 729.660805
59 nand3_1_Y_023:55 nand3_1_Y_023:56 729.660805
60 nand3_1_Y_023:56 nand3_1_Y_023:57 729.660805
61 nand3_1_Y_023:57 nand3_1_Y_023:58 729.660805
62 nand3_1_Y_023:58 nand3_1_Y_023:59 729.660805
63 nand3_1_Y_023:59 nand3_1_Y_023:60 729.660805
64 nand3_1_Y_023:60 nand3_1_Y_023:61 729.660805
65 nand3_1_Y_023:61 nand3_1_Y_023:62 729.660805
66 nand3_1_Y_023:62 nand3_1_Y_023:63 729.660805
67 nand3_1_Y_023:63 nand3_1_Y_023:64 729.660805
68 nand3_1_Y_023:64 nand3_1_Y_023:65 729.660805
69 nand3_1_Y_023:65 nand3_1_Y_023:66 729.660805
70 nand3_1_Y_023:66 nand3_1_Y_023:67 729.660805
71 nand3_1_Y_023:67 nand3_1_Y_023:68 729.660805
72 nand3_1_Y_023:68 nand3_1_Y_023:69 729.660805
73 nand3_1_Y_023:69 u4:A 0
*END
