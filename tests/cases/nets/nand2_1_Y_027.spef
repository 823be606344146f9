// Written by abceff nets -seed 1
// Case net nand2_1_Y_027: nand2_1 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_027"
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

*D_NET nand2_1_Y_027 77.8497946
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_027:1 0.432498859
2 nand2_1_Y_027:2 0.864997718
3 nand2_1_Y_027:3 0.864997718
4 nand2_1_Y_027:4 0.864997718
5 nand2_1_Y_027:5 0.864997718
6 nand2_1_Y_027:6 0.864997718
7 nand2_1_Y_027:7 0.864997718
8 nand2_1_Y_027:8 0.864997718
9 nand2_1_Y_027:9 0.864997718
10 nand2_1_Y_027:10 0.864997718
11 nand2_1_Y_027:11 0.864997718
12 nand2_1_Y_027:12 0.864997718
13 nand2_1_Y_027:13 0.864997718
14 nand2_1_Y_027:14 0.864997718
15 nand2_1_Y_027:15 0.864997718
16 nand2_1_Y_027:16 0.864997718
17 nand2_1_Y_027:17 0.864997718
18 nand2_1_Y_027:18 0.864997718
19 nand2_1_Y_027:19 0.864997718
20 nand2_1_Y_027:20 0.864997718
21 nand2_1_Y_027:21 0.864997718
22 nand2_1_Y_027:22 0.864997718
23 nand2_1_Y_027:23 0.864997718
24 nand2_1_Y_027:24 0.864997718
25 nand2_1_Y_027:25 0.864997718
26 nand2_1_Y_027:26 0.864997718
27 nand2_1_Y_027:27 0.864997718
28 nand2_1_Y_027:28 0.864997718
29 nand2_1_Y_027:29 0.864997718
30 nand2_1_Y_027:30 0.864997718
31 nand2_1_Y_027:31 0.864997718
32 nand2_1_Y_027:32 0.864997718
33 nand2_1_Y_027:33 0.864997718
34 nand2_1_Y_027:34 0.864997718
35 nand2_1_Y_027:35 0.864997718
36 nand2_1_Y_027:36 0.864997718
37 nand2_1_Y_027:37 0.864997718
38 nand2_1_Y_027:38 0.864997718
39 nand2_1_Y_027:39 0.864997718
40 nand2_1_Y_027:40 0.864997718
41 nand2_1_Y_027:41 0.864997718
42 nand2_1_Y_027:42 0.864997718
43 nand2_1_Y_027:43 0.864997718
44 nand2_1_Y_027:44 0.864997718
45 nand2_1_Y_027:45 0.864997718
46 nand2_1_Y_027:46 0.864997718
47 nand2_1_Y_027:47 0.864997718
48 nand2_1_Y_027:48 0.864997718
49 nand2_1_Y_027:49 0.864997718
50 nand2_1_Y_027:50 0.864997718
51 nand2_1_Y_027:51 0.864997718
52 nand2_1_Y_027:52 0.864997718
53 nand2_1_Y_027:53 0.864997718
54 nand2_1_Y_027:54 0.864997718
55 nand2_1_Y_027:55 0.864997718
56 nand2_1_Y_027:56 0.864997718
57 nand2_1_Y_027:57 0.864997718
58 nand2_1_Y_027:58 0.864997718
59 nand2_1_Y_027:59 0.864997718
60 nand2_1_Y_027:60 0.864997718
61 nand2_1_Y_027:61 0.864997718
62 nand2_1_Y_027:62 0.864997718
63 nand2_1_Y_027:63 0.864997718
64 nand2_1_Y_027:64 0.864997718
65 nand2_1_Y_027:65 0.864997718
66 nand2_1_Y_027:66 0.864997718
67 nand2_1_Y_027:67 0.864997718
68 nand2_1_Y_027:68 0.864997718
69 nand2_1_Y_027:69 0.864997718
70 nand2_1_Y_027:70 0.864997718
71 nand2_1_Y_027:71 0.864997718
72 nand2_1_Y_027:72 0.864997718
73 nand2_1_Y_027:73 0.864997718
74 nand2_1_Y_027:74 0.864997718
75 nand2_1_Y_027:75 0.864997718
76 nand2_1_Y_027:76 0.864997718
77 nand2_1_Y_027:77 0.864997718
78 nand2_1_Y_027:78 0.864997718
79 nand2_1_Y_027:79 0.864997718
80 nand2_1_Y_027:80 0.864997718
81 nand2_1_Y_027:81 0.864997718
82 nand2_1_Y_027:82 0.864997718
83 nand2_1_Y_027:83 0.864997718
84 nand2_1_Y_027:84 0.864997718
85 nand2_1_Y_027:85 0.864997718
86 nand2_1_Y_027:86 0.864997718
87 nand2_1_Y_027:87 0.864997718
88 nand2_1_Y_027:88 0.864997718
89 nand2_1_Y_027:89 0.864997718
90 nand2_1_Y_027:90 0.864997718
91 nand2_1_Y_027:91 0.432498859
*RES
1 u0:Y nand2_1_Y_027:1 0
2 nand2_1_Y_027:1 nand2_1_Y_027:2 742.791524
3 nand2_1_Y_027:2 nand2_1_Y_027:3 742.791524
4 nand2_1_Y_027:3 nand2_1_Y_027:4 742.791524
5 nand2_1_Y_027:4 nand2_1_Y_027:5 742.791524
6 nand2_1_Y_027:5 nand2_1_Y_027:6 742.791524
7 nand2_1_Y_027:6 nand2_1_Y_027:7 742.791524
8 nand2_1_Y_027:7 nand2_1_Y_027:8 742.791524
9 nand2_1_Y_027:8 nand2_1_Y_027:9 742.791524
10 nand2_1_Y_027:9 nand2_1_Y_027:10 742.791524
11 nand2_1_Y_027:10 nand2_1_Y_027:11 742.791524
12 nand2_1_Y_027:11 nand2_1_Y_027:12 742.791524
13 nand2_1_Y_027:12 nand2_1_Y_027:13 742.791524
14 nand2_1_Y_027:13 nand2_1_Y_027:14 742.791524
15 nand2_1_Y_027:14 nand2_1_Y_027:15 742.791524
16 nand2_1_Y_027:15 nand2_1_Y_027:16 742.791524
17 nand2_1_Y_027:16 nand2_1_Y_027:17 742.791524
18 nand2_1_Y_027:17 nand2_1_Y_027:18 742.791524
19 nand2_1_Y_027:18 nand2_1_Y_027:19 742.791524
20 nand2_1_Y_027:19 nand2_1_Y_027:20 742.791524
21 nand2_1_Y_027:20 nand2_1_Y_027:21 742.791524
22 nand2_1_Y_027:21 nand2_1_Y_027:22 742.791524
23 nand2_1_Y_027:22 nand2_1_Y_027:23 742.791524
24 nand2_1_Y_027:23 nand2_1_Y_027:24 742.791524
25 nand2_1_Y_027:24 nand2_1_Y_027:25 742.791524
26 nand2_1_Y_027:25 nand2_1_Y_027:26 742.791524
27 nand2_1_Y_027:26 nand2_1_Y_027:27 742.791524
28 nand2_1_Y_027:27 nand2_1_Y_027:28 742.791524
29 nand2_1_Y_027:28 nand2_1_Y_027:29 742.791524
30 nand2_1_Y_027:29 nand2_1_Y_027:30 742.791524
31 nand2_1_Y_027:30 nand2_1_Y_027:31 742.791524
32 nand2_1_Y_027:31 nand2_1_Y_027:32 742.791524
33 nand2_1_Y_027:32 nand2_1_Y_027:33 742.791524
34 nand2_1_Y_027:33 nand2_1_Y_027:34 742.791524
35 nand2_1_Y_027:34 nand2_1_Y_027:35 742.791524
36 nand2_1_Y_027:35 nand2_1_Y_027:36 742.791524
37 nand2_1_Y_027:36 nand2_1_Y_027:37 742.791524
38 nand2_1_Y_027:37 nand2_1_Y_027:38 742.791524
39 nand2_1_Y_027:38 nand2_1_Y_027:39 742.791524
40 nand2_1_Y_027:39 nand2_1_Y_027:40 742.791524
41 nand2_1_Y_027:40 nand2_1_Y_027:41 742.791524
42 nand2_1_Y_027:41 nand2_1_Y_027:42 742.791524
43 nand2_1_Y_027:42 nand2_1_Y_027:43 742.791524
44 nand2_1_Y_027:43 nand2_1_Y_027:44 742.791524
45 nand2_1_Y_027:44 nand2_1_Y_027:45 742.791524
46 nand2_1_Y_027:45 nand2_1_Y_027:46 742.791524
47 nand2_1_Y_027:46 u1:B 0
48 nand2_1_Y_027:46 nand2_1_Y_027:47 742.791524
49 nand2_1_Y_027:47 nand2_1_Y_027:48 742.791524
50 nand2_1_Y_027:48 nand2_1_Y_027:49 742.791524
51 nand2_1_Y_027:49 nand2_1_Y_027:50 742.791524
52 nand2_1_Y_027:50 nand2_1_Y_027:51 742.791524
53 nand2_1_Y_027:51 nand2_1_Y_027:52 742.791524
54 nand2_1_Y_027:52 nand2_1_Y_027:53 742.791524
55 nand2_1_Y_027:53 nand2_1_Y_027:54 742.791524
56 nand2_1_Y_027:54 nand2_1_Y_027:55 742.791524
57 nand2_1_Y_027:55 nand2_1_Y_027:56 742.791524
58 nand2_1_Y_027:56 nand2_1_Y_027:57 742.791524
59 nand2_1_Y_027:57 nand2_1_Y_027:58 742.791524
60 nand2_1_Y_027:58 nand2_1_Y_027:59 742.791524
61 nand2_1_Y_027:59 nand2_1_Y_027:60 742.791524
62 nand2_1_Y_027:60 nand2_1_Y_027:61 742.791524
63 nand2_1_Y_027:61 nand2_1_Y_027:62 742.791524
64 nand2_1_Y_027:62 nand2_1_Y_027:63 742.791524
65 nand2_1_Y_027:63 nand2_1_Y_027:64 742.791524
66 nand2_1_Y_027:64 nand2_1_Y_027:65 742.791524
67 nand2_1_Y_027:65 nand2_1_Y_027:66 742.791524
68 nand2_1_Y_027:66 nand2_1_Y_027:67 742.791524
69 nand2_1_Y_027:67 nand2_1_Y_027:68 742.791524
70 nand2_1_Y_027:68 nand2_1_Y_027:69 742.791524
71 nand2_1_Y_027:69 nand2_1_Y_027:70 742.791524
72 nand2_1_Y_027:70 nand2_1_Y_027:71 742.791524
73 nand2_1_Y_027:71 nand2_1_Y_027:72 742.791524
74 nand2_1_Y_027:72 nand2_1_Y_027:73 742.791524
75 nand2_1_Y_027:73 nand2_1_Y_027:74 742.791524
76 nand2_1_Y_027:74 nand2_1_Y_027:75 742.791524
77 nand2_1_Y_027:75 nand2_1_Y_027:76 742.791524
78 nand2_1_Y_027:76 nand2_1_Y_027:77 742.791524
79 nand2_1_Y_027:77 nand2_1_Y_027:78 742.791524
80 nand2_1_Y_027:78 nand2_1_Y_027:79 742.791524
81 nand2_1_Y_027:79 nand2_1_Y_027:80 742.791524
82 nand2_1_Y_027:80 nand2_1_Y_027:81 742.791524
83 nand2_1_Y_027:81 nand2_1_Y_027:82 742.791524
84 nand2_1_Y_027:82 nand2_1_Y_027:83 742.791524
85 nand2_1_Y_027:83 nand2_1_Y_027:84 742.791524
86 nand2_1_Y_027:84 nand2_1_Y_027:85 742.791524
87 nand2_1_Y_027:85 nand2_1_Y_027:86 742.791524
88 nand2_1_Y_027:86 nand2_1_Y_027:87 742.791524
89 nand2_1_Y_027:87 nand2_1_Y_027:88 742.791524
90 nand2_1_Y_027:88 nand2_1_Y_027:89 742.791524
91 nand2_1_Y_027:89 nand2_1_Y_027:90 742.791524
92 nand2_1_Y_027:90 nand2_1_Y_027:91 742.791524
93 nand2_1_Y_027:91 u2:B 0
*END
