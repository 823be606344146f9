// written by tclsh8.6 tests/cases/spef/generate.tcl
// wire values from the kit's nom technology LEF; edit the generator, not this file
*SPEF "IEEE 1481-1998"
*DESIGN "star"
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

*D_NET star 52.3417128
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 star:1 0.42371488
2 star:2 0.84742976
3 star:3 0.84742976
4 star:4 0.84742976
5 star:5 0.84742976
6 star:6 0.84742976
7 star:7 1.66059425
8 star:8 0.84742976
9 star:9 0.84742976
10 star:10 0.84742976
11 star:11 0.42371488
12 star:12 0.84742976
13 star:13 0.84742976
14 star:14 0.84742976
15 star:15 0.84742976
16 star:16 0.84742976
17 star:17 0.84742976
18 star:18 0.84742976
19 star:19 0.84742976
20 star:20 0.84742976
21 star:21 0.84742976
22 star:22 0.84742976
23 star:23 0.84742976
24 star:24 0.84742976
25 star:25 0.84742976
26 star:26 0.42371488
27 star:27 0.77889922
28 star:28 0.77889922
29 star:29 0.77889922
30 star:30 0.77889922
31 star:31 0.77889922
32 star:32 0.77889922
33 star:33 0.77889922
34 star:34 0.77889922
35 star:35 0.77889922
36 star:36 0.77889922
37 star:37 0.77889922
38 star:38 0.77889922
39 star:39 0.77889922
40 star:40 0.77889922
41 star:41 0.77889922
42 star:42 0.77889922
43 star:43 0.77889922
44 star:44 0.77889922
45 star:45 0.77889922
46 star:46 0.77889922
47 star:47 0.77889922
48 star:48 0.77889922
49 star:49 0.77889922
50 star:50 0.77889922
51 star:51 0.77889922
52 star:52 0.77889922
53 star:53 0.77889922
54 star:54 0.77889922
55 star:55 0.77889922
56 star:56 0.77889922
57 star:57 0.77889922
58 star:58 0.77889922
59 star:59 0.77889922
60 star:60 0.77889922
61 star:61 0.77889922
62 star:62 0.77889922
63 star:63 0.77889922
64 star:64 0.77889922
65 star:65 0.77889922
66 star:66 0.38944961
*RES
1 u0:Y star:1 0
2 star:1 star:2 8.92857143
3 star:2 star:3 8.92857143
4 star:3 star:4 8.92857143
5 star:4 star:5 8.92857143
6 star:5 star:6 8.92857143
7 star:6 star:7 8.92857143
8 star:7 star:8 8.92857143
9 star:8 star:9 8.92857143
10 star:9 star:10 8.92857143
11 star:10 star:11 8.92857143
12 star:11 u1:C 0
13 star:7 star:12 8.92857143
14 star:12 star:13 8.92857143
15 star:13 star:14 8.92857143
16 star:14 star:15 8.92857143
17 star:15 star:16 8.92857143
18 star:16 star:17 8.92857143
19 star:17 star:18 8.92857143
20 star:18 star:19 8.92857143
21 star:19 star:20 8.92857143
22 star:20 star:21 8.92857143
23 star:21 star:22 8.92857143
24 star:22 star:23 8.92857143
25 star:23 star:24 8.92857143
26 star:24 star:25 8.92857143
27 star:25 star:26 8.92857143
28 star:26 u2:A 0
29 star:7 star:27 8.92857143
30 star:27 star:28 8.92857143
31 star:28 star:29 8.92857143
32 star:29 star:30 8.92857143
33 star:30 star:31 8.92857143
34 star:31 star:32 8.92857143
35 star:32 star:33 8.92857143
36 star:33 star:34 8.92857143
37 star:34 star:35 8.92857143
38 star:35 star:36 8.92857143
39 star:36 star:37 8.92857143
40 star:37 star:38 8.92857143
41 star:38 star:39 8.92857143
42 star:39 star:40 8.92857143
43 star:40 star:41 8.92857143
44 star:41 star:42 8.92857143
45 star:42 star:43 8.92857143
46 star:43 star:44 8.92857143
47 star:44 star:45 8.92857143
48 star:45 star:46 8.92857143
49 star:46 star:47 8.92857143
50 star:47 star:48 8.92857143
51 star:48 star:49 8.92857143
52 star:49 star:50 8.92857143
53 star:50 star:51 8.92857143
54 star:51 star:52 8.92857143
55 star:52 star:53 8.92857143
56 star:53 star:54 8.92857143
57 star:54 star:55 8.92857143
58 star:55 star:56 8.92857143
59 star:56 star:57 8.92857143
60 star:57 star:58 8.92857143
61 star:58 star:59 8.92857143
62 star:59 star:60 8.92857143
63 star:60 star:61 8.92857143
64 star:61 star:62 8.92857143
65 star:62 star:63 8.92857143
66 star:63 star:64 8.92857143
67 star:64 star:65 8.92857143
68 star:65 star:66 8.92857143
69 star:66 u3:A 0
*END
