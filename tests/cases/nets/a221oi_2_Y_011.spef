// Written by abceff nets -seed 1
// Case net a221oi_2_Y_011: a221oi_2 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_011"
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

*D_NET a221oi_2_Y_011 75.8013625
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_011:1 0.435640015
2 a221oi_2_Y_011:2 0.871280029
3 a221oi_2_Y_011:3 0.871280029
4 a221oi_2_Y_011:4 0.871280029
5 a221oi_2_Y_011:5 0.871280029
6 a221oi_2_Y_011:6 0.871280029
7 a221oi_2_Y_011:7 0.871280029
8 a221oi_2_Y_011:8 0.871280029
9 a221oi_2_Y_011:9 0.871280029
10 a221oi_2_Y_011:10 0.871280029
11 a221oi_2_Y_011:11 0.871280029
12 a221oi_2_Y_011:12 0.871280029
13 a221oi_2_Y_011:13 0.871280029
14 a221oi_2_Y_011:14 0.871280029
15 a221oi_2_Y_011:15 0.871280029
16 a221oi_2_Y_011:16 0.871280029
17 a221oi_2_Y_011:17 0.871280029
18 a221oi_2_Y_011:18 0.871280029
19 a221oi_2_Y_011:19 0.871280029
20 a221oi_2_Y_011:20 0.871280029
21 a221oi_2_Y_011:21 0.871280029
22 a221oi_2_Y_011:22 0.871280029
23 a221oi_2_Y_011:23 0.871280029
24 a221oi_2_Y_011:24 0.871280029
25 a221oi_2_Y_011:25 0.871280029
26 a221oi_2_Y_011:26 0.871280029
27 a221oi_2_Y_011:27 0.871280029
28 a221oi_2_Y_011:28 0.871280029
29 a221oi_2_Y_011:29 0.871280029
30 a221oi_2_Y_011:30 1.29239871
31 a221oi_2_Y_011:31 0.842237361
32 a221oi_2_Y_011:32 0.842237361
33 a221oi_2_Y_011:33 0.842237361
34 a221oi_2_Y_011:34 0.842237361
35 a221oi_2_Y_011:35 0.842237361
36 a221oi_2_Y_011:36 0.842237361
37 a221oi_2_Y_011:37 0.842237361
38 a221oi_2_Y_011:38 0.842237361
39 a221oi_2_Y_011:39 0.842237361
40 a221oi_2_Y_011:40 0.842237361
41 a221oi_2_Y_011:41 0.842237361
42 a221oi_2_Y_011:42 0.842237361
43 a221oi_2_Y_011:43 0.842237361
44 a221oi_2_Y_011:44 0.842237361
45 a221oi_2_Y_011:45 0.421118681
46 a221oi_2_Y_011:46 0.871280029
47 a221oi_2_Y_011:47 0.871280029
48 a221oi_2_Y_011:48 0.871280029
49 a221oi_2_Y_011:49 0.871280029
50 a221oi_2_Y_011:50 0.871280029
51 a221oi_2_Y_011:51 0.871280029
52 a221oi_2_Y_011:52 0.871280029
53 a221oi_2_Y_011:53 0.871280029
54 a221oi_2_Y_011:54 0.871280029
55 a221oi_2_Y_011:55 0.871280029
56 a221oi_2_Y_011:56 0.871280029
57 a221oi_2_Y_011:57 0.871280029
58 a221oi_2_Y_011:58 0.871280029
59 a221oi_2_Y_011:59 0.871280029
60 a221oi_2_Y_011:60 0.871280029
61 a221oi_2_Y_011:61 0.871280029
62 a221oi_2_Y_011:62 0.871280029
63 a221oi_2_Y_011:63 0.871280029
64 a221oi_2_Y_011:64 0.871280029
65 a221oi_2_Y_011:65 0.871280029
66 a221oi_2_Y_011:66 0.871280029
67 a221oi_2_Y_011:67 0.871280029
68 a221oi_2_Y_011:68 0.871280029
69 a221oi_2_Y_011:69 0.871280029
70 a221oi_2_Y_011:70 0.871280029
71 a221oi_2_Y_011:71 0.871280029
72 a221oi_2_Y_011:72 0.871280029
73 a221oi_2_Y_011:73 0.871280029
74 a221oi_2_Y_011:74 0.856758695
75 a221oi_2_Y_011:75 0.842237361
76 a221oi_2_Y_011:76 0.842237361
77 a221oi_2_Y_011:77 0.842237361
78 a221oi_2_Y_011:78 0.842237361
79 a221oi_2_Y_011:79 0.842237361
80 a221oi_2_Y_011:80 0.842237361
81 a221oi_2_Y_011:81 0.842237361
82 a221oi_2_Y_011:82 0.842237361
83 a221oi_2_Y_011:83 0.842237361
84 a221oi_2_Y_011:84 0.842237361
85 a221oi_2_Y_011:85 0.842237361
86 a221oi_2_Y_011:86 0.842237361
87 a221oi_2_Y_011:87 0.842237361
88 a221oi_2_Y_011:88 0.842237361
89 a221oi_2_Y_011:89 0.421118681
*RES
1 u0:Y a221oi_2_Y_011:1 0
2 a221oi_2_Y_011:1 a221oi_2_Y_011:2 748.186275
3 a221oi_2_Y_011:2 a221oi_2_Y_011:3 748.186275
4 a221oi_2_Y_011:3 a221oi_2_Y_011:4 748.186275
5 a221oi_2_Y_011:4 a221oi_2_Y_011:5 748.186275
6 a221oi_2_Y_011:5 a221oi_2_Y_011:6 748.186275
7 a221oi_2_Y_011:6 a221oi_2_Y_011:7 748.186275
8 a221oi_2_Y_011:7 a221oi_2_Y_011:8 748.186275
9 a221oi_2_Y_011:8 a221oi_2_Y_011:9 748.186275
10 a221oi_2_Y_011:9 a221oi_2_Y_011:10 748.186275
11 a221oi_2_Y_011:10 a221oi_2_Y_011:11 748.186275
12 a221oi_2_Y_011:11 a221oi_2_Y_011:12 748.186275
13 a221oi_2_Y_011:12 a221oi_2_Y_011:13 748.186275
14 a221oi_2_Y_011:13 a221oi_2_Y_011:14 748.186275
15 a221oi_2_Y_011:14 a221oi_2_Y_011:15 748.186275
16 a221oi_2_Y_011:15 a221oi_2_Y_011:16 748.186275
17 a221oi_2_Y_011:16 a221oi_2_Y_011:17 748.186275
18 a221oi_2_Y_011:17 a221oi_2_Y_011:18 748.186275
19 a221oi_2_Y_011:18 a221oi_2_Y_011:19 748.186275
20 a221oi_2_Y_011:19 a221oi_2_Y_011:20 748.186275
21 a221oi_2_Y_011:20 a221oi_2_Y_011:21 748.186275
22 a221oi_2_Y_011:21 a221oi_2_Y_011:22 748.186275
23 a221oi_2_Y_011:22 a221oi_2_Y_011:23 748.186275
24 a221oi_2_Y_011:23 a221oi_2_Y_011:24 748.186275
25 a221oi_2_Y_011:24 a221oi_2_Y_011:25 748.186275
26 a221oi_2_Y_011:25 a221oi_2_Y_011:26 748.186275
27 a221oi_2_Y_011:26 a221oi_2_Y_011:27 748.186275
28 a221oi_2_Y_011:27 a221oi_2_Y_011:28 748.186275
29 a221oi_2_Y_011:28 a221oi_2_Y_011:29 748.186275
30 a221oi_2_Y_011:29 a221oi_2_Y_011:30 748.186275
31 a221oi_2_Y_011:30 a221oi_2_Y_011:31 723.246733
32 a221oi_2_Y_011:31 a221oi_2_Y_011:32 723.246733
33 a221oi_2_Y_011:32 a221oi_2_Y_011:33 723.246733
34 a221oi_2_Y_011:33 a221oi_2_Y_011:34 723.246733
35 a221oi_2_Y_011:34 a221oi_2_Y_011:35 723.246733
36 a221oi_2_Y_011:35 a221oi_2_Y_011:36 723.246733
37 a221oi_2_Y_011:36 a221oi_2_Y_011:37 723.246733
38 a221oi_2_Y_011:37 a221oi_2_Y_011:38 723.246733
39 a221oi_2_Y_011:38 a221oi_2_Y_011:39 723.246733
40 a221oi_2_Y_011:39 a221oi_2_Y_011:40 723.246733
41 a221oi_2_Y_011:40 a221oi_2_Y_011:41 723.246733
42 a221oi_2_Y_011:41 a221oi_2_Y_011:42 723.246733
43 a221oi_2_Y_011:42 a221oi_2_Y_011:43 723.246733
44 a221oi_2_Y_011:43 a221oi_2_Y_011:44 723.246733
45 a221oi_2_Y_011:44 a221oi_2_Y_011:45 723.246733
46 a221oi_2_Y_011:45 u1:B 0
47 a221oi_2_Y_011:30 a221oi_2_Y_011:46 748.186275
48 a221oi_2_Y_011:46 a221oi_2_Y_011:47 748.186275
49 a221oi_2_Y_011:47 a221oi_2_Y_011:48 748.186275
50 a221oi_2_Y_011:48 a221oi_2_Y_011:49 748.186275
51 a221oi_2_Y_011:49 a221oi_2_Y_011:50 748.186275
52 a221oi_2_Y_011:50 a221oi_2_Y_011:51 748.186275
53 a221oi_2_Y_011:51 a221oi_2_Y_011:52 748.186275
54 a221oi_2_Y_011:52 a221oi_2_Y_011:53 748.186275
55 a221oi_2_Y_011:53 a221oi_2_Y_011:54 748.186275
56 a221oi_2_Y_011:54 a221oi_2_Y_011:55 748.186275
57 a221oi_2_Y_011:55 a221oi_2_Y_011:56 748.186275
58 a221oi_2_Y_011:56 a221oi_2_Y_011:57 748.186275
59 a221oi_2_Y_011:57 a221oi_2_Y_011:58 748.186275
60 a221oi_2_Y_011:58 a221oi_2_Y_011:59 748.186275
61 a221oi_2_Y_011:59 a221oi_2_Y_011:60 748.186275
62 a221oi_2_Y_011:60 a221oi_2_Y_011:61 748.186275
63 a221oi_2_Y_011:61 a221oi_2_Y_011:62 748.186275
64 a221oi_2_Y_011:62 a221oi_2_Y_011:63 748.186275
65 a221oi_2_Y_011:63 a221oi_2_Y_011:64 748.186275
66 a221oi_2_Y_011:64 a221oi_2_Y_011:65 748.186275
67 a221oi_2_Y_011:65 a221oi_2_Y_011:66 748.186275
68 a221oi_2_Y_011:66 a221oi_2_Y_011:67 748.186275
69 a221oi_2_Y_011:67 a221oi_2_Y_011:68 748.186275
70 a221oi_2_Y_011:68 a221oi_2_Y_011:69 748.186275
71 a221oi_2_Y_011:69 a221oi_2_Y_011:70 748.186275
72 a221oi_2_Y_011:70 a221oi_2_Y_011:71 748.186275
73 a221oi_2_Y_011:71 a221oi_2_Y_011:72 748.186275
74 a221oi_2_Y_011:72 a221oi_2_Y_011:73 748.186275
75 a221oi_2_Y_011:73 a221oi_2_Y_011:74 748.186275
76 a221oi_2_Y_011:74 a221oi_2_Y_011:75 723.246733
77 a221oi_2_Y_011:75 a221oi_2_Y_011:76 723.246733
78 a221oi_2_Y_011:76 a221oi_2_Y_011:77 723.246733
79 a221oi_2_Y_011:77 a221oi_2_Y_011:78 723.246733
80 a221oi_2_Y_011:78 a221oi_2_Y_011:79 723.246733
81 a221oi_2_Y_011:79 a221oi_2_Y_011:80 723.246733
82 a221oi_2_Y_011:80 a221oi_2_Y_011:81 723.246733
83 a221oi_2_Y_011:81 a221oi_2_Y_011:82 723.246733
84 a221oi_2_Y_011:82 a221oi_2_Y_011:83 723.246733
85 a221oi_2_Y_011:83 a221oi_2_Y_011:84 723.246733
86 a221oi_2_Y_011:84 a221oi_2_Y_011:85 723.246733
87 a221oi_2_Y_011:85 a221oi_2_Y_011:86 723.246733
88 a221oi_2_Y_011:86 a221oi_2_Y_011:87 723.246733
89 a221oi_2_Y_011:87 a221oi_2_Y_011:88 723.246733
90 a221oi_2_Y_011:88 a221oi_2_Y_011:89 723.246733
91 a221oi_2_Y_011:89 u2:B 0
*END
