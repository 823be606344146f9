// Written by abceff nets -seed 1
// Case net inv_1_Y_016: inv_1 Y driving a comb of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "inv_1_Y_016"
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

*D_NET inv_1_Y_016 80.2387038
*CONN
*I u0:Y O *D sky130_fd_sc_hd__inv_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 inv_1_Y_016:1 0.431390881
2 inv_1_Y_016:2 0.862781761
3 inv_1_Y_016:3 0.862781761
4 inv_1_Y_016:4 0.862781761
5 inv_1_Y_016:5 0.862781761
6 inv_1_Y_016:6 0.862781761
7 inv_1_Y_016:7 0.862781761
8 inv_1_Y_016:8 0.862781761
9 inv_1_Y_016:9 0.862781761
10 inv_1_Y_016:10 0.862781761
11 inv_1_Y_016:11 0.862781761
12 inv_1_Y_016:12 0.862781761
13 inv_1_Y_016:13 0.862781761
14 inv_1_Y_016:14 0.862781761
15 inv_1_Y_016:15 0.862781761
16 inv_1_Y_016:16 0.862781761
17 inv_1_Y_016:17 0.862781761
18 inv_1_Y_016:18 0.862781761
19 inv_1_Y_016:19 0.862781761
20 inv_1_Y_016:20 0.862781761
21 inv_1_Y_016:21 0.862781761
22 inv_1_Y_016:22 0.862781761
23 inv_1_Y_016:23 0.862781761
24 inv_1_Y_016:24 0.862781761
25 inv_1_Y_016:25 0.862781761
26 inv_1_Y_016:26 0.862781761
27 inv_1_Y_016:27 0.862781761
28 inv_1_Y_016:28 0.862781761
29 inv_1_Y_016:29 0.862781761
30 inv_1_Y_016:30 0.862781761
31 inv_1_Y_016:31 0.862781761
32 inv_1_Y_016:32 1.28069168
33 inv_1_Y_016:33 0.835819831
34 inv_1_Y_016:34 0.835819831
35 inv_1_Y_016:35 0.835819831
36 inv_1_Y_016:36 0.835819831
37 inv_1_Y_016:37 0.835819831
38 inv_1_Y_016:38 0.835819831
39 inv_1_Y_016:39 0.835819831
40 inv_1_Y_016:40 0.835819831
41 inv_1_Y_016:41 0.835819831
42 inv_1_Y_016:42 0.835819831
43 inv_1_Y_016:43 0.835819831
44 inv_1_Y_016:44 0.835819831
45 inv_1_Y_016:45 0.835819831
46 inv_1_Y_016:46 0.835819831
47 inv_1_Y_016:47 0.835819831
48 inv_1_Y_016:48 0.417909916
49 inv_1_Y_016:49 0.862781761
50 inv_1_Y_016:50 0.862781761
51 inv_1_Y_016:51 0.862781761
52 inv_1_Y_016:52 0.862781761
53 inv_1_Y_016:53 0.862781761
54 inv_1_Y_016:54 0.862781761
55 inv_1_Y_016:55 0.862781761
56 inv_1_Y_016:56 0.862781761
57 inv_1_Y_016:57 0.862781761
58 inv_1_Y_016:58 0.862781761
59 inv_1_Y_016:59 0.862781761
60 inv_1_Y_016:60 0.862781761
61 inv_1_Y_016:61 0.862781761
62 inv_1_Y_016:62 0.862781761
63 inv_1_Y_016:63 0.862781761
64 inv_1_Y_016:64 0.862781761
65 inv_1_Y_016:65 0.862781761
66 inv_1_Y_016:66 0.862781761
67 inv_1_Y_016:67 0.862781761
68 inv_1_Y_016:68 0.862781761
69 inv_1_Y_016:69 0.862781761
70 inv_1_Y_016:70 0.862781761
71 inv_1_Y_016:71 0.862781761
72 inv_1_Y_016:72 0.862781761
73 inv_1_Y_016:73 0.862781761
74 inv_1_Y_016:74 0.862781761
75 inv_1_Y_016:75 0.862781761
76 inv_1_Y_016:76 0.862781761
77 inv_1_Y_016:77 0.862781761
78 inv_1_Y_016:78 0.862781761
79 inv_1_Y_016:79 0.849300796
80 inv_1_Y_016:80 0.835819831
81 inv_1_Y_016:81 0.835819831
82 inv_1_Y_016:82 0.835819831
83 inv_1_Y_016:83 0.835819831
84 inv_1_Y_016:84 0.835819831
85 inv_1_Y_016:85 0.835819831
86 inv_1_Y_016:86 0.835819831
87 inv_1_Y_016:87 0.835819831
88 inv_1_Y_016:88 0.835819831
89 inv_1_Y_016:89 0.835819831
90 inv_1_Y_016:90 0.835819831
91 inv_1_Y_016:91 0.835819831
92 inv_1_Y_016:92 0.835819831
93 inv_1_Y_016:93 0.835819831
94 inv_1_Y_016:94 0.835819831
95 inv_1_Y_016:95 0.417909916
*RES
1 u0:Y inv_1_Y_016:1 0
2 inv_1_Y_016:1 inv_1_Y_016:2 740.888636
3 inv_1_Y_016:2 inv_1_Y_016:3 740.888636
4 inv_1_Y_016:3 inv_1_Y_016:4 740.888636
5 inv_1_Y_016:4 inv_1_Y_016:5 740.888636
6 inv_1_Y_016:5 inv_1_Y_016:6 740.888636
7 inv_1_Y_016:6 inv_1_Y_016:7 740.888636
8 inv_1_Y_016:7 inv_1_Y_016:8 740.888636
9 inv_1_Y_016:8 inv_1_Y_016:9 740.888636
10 inv_1_Y_016:9 inv_1_Y_016:10 740.888636
11 inv_1_Y_016:10 inv_1_Y_016:11 740.888636
12 inv_1_Y_016:11 inv_1_Y_016:12 740.888636
13 inv_1_Y_016:12 inv_1_Y_016:13 740.888636
14 inv_1_Y_016:13 inv_1_Y_016:14 740.888636
15 inv_1_Y_016:14 inv_1_Y_016:15 740.888636
16 inv_1_Y_016:15 inv_1_Y_016:16 740.888636
17 inv_1_Y_016:16 inv_1_Y_016:17 740.888636
18 inv_1_Y_016:17 inv_1_Y_016:18 740.888636
19 inv_1_Y_016:18 inv_1_Y_016:19 740.888636
20 inv_1_Y_016:19 inv_1_Y_016:20 740.888636
21 inv_1_Y_016:20 inv_1_Y_016:21 740.888636
22 inv_1_Y_016:21 inv_1_Y_016:22 740.888636
23 inv_1_Y_016:22 inv_1_Y_016:23 740.888636
24 inv_1_Y_016:23 inv_1_Y_016:24 740.888636
25 inv_1_Y_016:24 inv_1_Y_016:25 740.888636
26 inv_1_Y_016:25 inv_1_Y_016:26 740.888636
27 inv_1_Y_016:26 inv_1_Y_016:27 740.888636
28 inv_1_Y_016:27 inv_1_Y_016:28 740.888636
29 inv_1_Y_016:28 inv_1_Y_016:29 740.888636
30 inv_1_Y_016:29 inv_1_Y_016:30 740.888636
31 inv_1_Y_016:30 inv_1_Y_016:31 740.888636
32 inv_1_Y_016:31 inv_1_Y_016:32 740.888636
33 inv_1_Y_016:32 inv_1_Y_016:33 717.735866
34 inv_1_Y_016:33 inv_1_Y_016:34 717.735866
35 inv_1_Y_016:34 inv_1_Y_016:35 717.735866
36 inv_1_Y_016:35 inv_1_Y_016:36 717.735866
37 inv_1_Y_016:36 inv_1_Y_016:37 717.735866
38 inv_1_Y_016:37 inv_1_Y_016:38 717.735866
39 inv_1_Y_016:38 inv_1_Y_016:39 717.735866
40 inv_1_Y_016:39 inv_1_Y_016:40 717.735866
41 inv_1_Y_016:40 inv_1_Y_016:41 717.735866
42 inv_1_Y_016:41 inv_1_Y_016:42 717.735866
43 inv_1_Y_016:42 inv_1_Y_016:43 717.735866
44 inv_1_Y_016:43 inv_1_Y_016:44 717.735866
45 inv_1_Y_016:44 inv_1_Y_016:45 717.735866
46 inv_1_Y_016:45 inv_1_Y_016:46 717.735866
47 inv_1_Y_016:46 inv_1_Y_016:47 717.735866
48 inv_1_Y_016:47 inv_1_Y_016:48 717.735866
49 inv_1_Y_016:48 u1:B 0
50 inv_1_Y_016:32 inv_1_Y_016:49 740.888636
51 inv_1_Y_016:49 inv_1_Y_016:50 740.888636
52 inv_1_Y_016:50 inv_1_Y_016:51 740.888636
53 inv_1_Y_016:51 inv_1_Y_016:52 740.888636
54 inv_1_Y_016:52 inv_1_Y_016:53 740.888636
55 inv_1_Y_016:53 inv_1_Y_016:54 740.888636
56 inv_1_Y_016:54 inv_1_Y_016:55 740.888636
57 inv_1_Y_016:55 inv_1_Y_016:56 740.888636
58 inv_1_Y_016:56 inv_1_Y_016:57 740.888636
59 inv_1_Y_016:57 inv_1_Y_016:58 740.888636
60 inv_1_Y_016:58 inv_1_Y_016:59 740.888636
61 inv_1_Y_016:59 inv_1_Y_016:60 740.888636
62 inv_1_Y_016:60 inv_1_Y_016:61 740.888636
63 inv_1_Y_016:61 inv_1_Y_016:62 740.888636
64 inv_1_Y_016:62 inv_1_Y_016:63 740.888636
65 inv_1_Y_016:63 inv_1_Y_016:64 740.888636
66 inv_1_Y_016:64 inv_1_Y_016:65 740.888636
67 inv_1_Y_016:65 inv_1_Y_016:66 740.888636
68 inv_1_Y_016:66 inv_1_Y_016:67 740.888636
69 inv_1_Y_016:67 inv_1_Y_016:68 740.888636
70 inv_1_Y_016:68 inv_1_Y_016:69 740.888636
71 inv_1_Y_016:69 inv_1_Y_016:70 740.888636
72 inv_1_Y_016:70 inv_1_Y_016:71 740.888636
73 inv_1_Y_016:71 inv_1_Y_016:72 740.888636
74 inv_1_Y_016:72 inv_1_Y_016:73 740.888636
75 inv_1_Y_016:73 inv_1_Y_016:74 740.888636
76 inv_1_Y_016:74 inv_1_Y_016:75 740.888636
77 inv_1_Y_016:75 inv_1_Y_016:76 740.888636
78 inv_1_Y_016:76 inv_1_Y_016:77 740.888636
79 inv_1_Y_016:77 inv_1_Y_016:78 740.888636
80 inv_1_Y_016:78 inv_1_Y_016:79 740.888636
81 inv_1_Y_016:79 inv_1_Y_016:80 717.735866
82 inv_1_Y_016:80 inv_1_Y_016:81 717.735866
83 inv_1_Y_016:81 inv_1_Y_016:82 717.735866
84 inv_1_Y_016:82 inv_1_Y_016:83 717.735866
85 inv_1_Y_016:83 inv_1_Y_016:84 717.735866
86 inv_1_Y_016:84 inv_1_Y_016:85 717.735866
87 inv_1_Y_016:85 inv_1_Y_016:86 717.735866
88 inv_1_Y_016:86 inv_1_Y_016:87 717.735866
89 inv_1_Y_016:87 inv_1_Y_016:88 717.735866
90 inv_1_Y_016:88 inv_1_Y_016:89 717.735866
91 inv_1_Y_016:89 inv_1_Y_016:90 717.735866
92 inv_1_Y_016:90 inv_1_Y_016:91 717.735866
93 inv_1_Y_016:91 inv_1_Y_016:92 717.735866
94 inv_1_Y_016:92 inv_1_Y_016:93 717.735866
95 inv_1_Y_016:93 inv_1_Y_016:94 717.735866
96 inv_1_Y_016:94 inv_1_Y_016:95 717.735866
97 inv_1_Y_016:95 u2:A 0
*END
