// Written by abceff nets -seed 1
// Case net buf_1_X_025: buf_1 X driving a htree of fanout 4 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_025"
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

*D_NET buf_1_X_025 64.2927894
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*I u3:A I *D sky130_fd_sc_hd__nand2_1
*I u4:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_025:1 0.422978878
2 buf_1_X_025:2 0.845957755
3 buf_1_X_025:3 0.845957755
4 buf_1_X_025:4 0.845957755
5 buf_1_X_025:5 0.845957755
6 buf_1_X_025:6 0.845957755
7 buf_1_X_025:7 0.845957755
8 buf_1_X_025:8 0.845957755
9 buf_1_X_025:9 0.845957755
10 buf_1_X_025:10 0.845957755
11 buf_1_X_025:11 0.845957755
12 buf_1_X_025:12 0.845957755
13 buf_1_X_025:13 0.845957755
14 buf_1_X_025:14 0.845957755
15 buf_1_X_025:15 0.845957755
16 buf_1_X_025:16 0.845957755
17 buf_1_X_025:17 0.845957755
18 buf_1_X_025:18 0.845957755
19 buf_1_X_025:19 0.845957755
20 buf_1_X_025:20 1.22663875
21 buf_1_X_025:21 0.803659867
22 buf_1_X_025:22 0.803659867
23 buf_1_X_025:23 0.803659867
24 buf_1_X_025:24 0.803659867
25 buf_1_X_025:25 0.803659867
26 buf_1_X_025:26 0.803659867
27 buf_1_X_025:27 0.803659867
28 buf_1_X_025:28 0.803659867
29 buf_1_X_025:29 0.803659867
30 buf_1_X_025:30 1.2054898
31 buf_1_X_025:31 0.803659867
32 buf_1_X_025:32 0.803659867
33 buf_1_X_025:33 0.803659867
34 buf_1_X_025:34 0.803659867
35 buf_1_X_025:35 0.803659867
36 buf_1_X_025:36 0.803659867
37 buf_1_X_025:37 0.803659867
38 buf_1_X_025:38 0.803659867
39 buf_1_X_025:39 0.803659867
40 buf_1_X_025:40 0.401829934
41 buf_1_X_025:41 0.803659867
42 buf_1_X_025:42 0.803659867
43 buf_1_X_025:43 0.803659867
44 buf_1_X_025:44 0.803659867
45 buf_1_X_025:45 0.803659867
46 buf_1_X_025:46 0.803659867
47 buf_1_X_025:47 0.803659867
48 buf_1_X_025:48 0.803659867
49 buf_1_X_025:49 0.803659867
50 buf_1_X_025:50 0.401829934
51 buf_1_X_025:51 0.803659867
52 buf_1_X_025:52 0.803659867
53 buf_1_X_025:53 0.803659867
54 buf_1_X_025:54 0.803659867
55 buf_1_X_025:55 0.803659867
56 buf_1_X_025:56 0.803659867
57 buf_1_X_025:57 0.803659867
58 buf_1_X_025:58 0.803659867
59 buf_1_X_025:59 0.803659867
60 buf_1_X_025:60 1.2054898
61 buf_1_X_025:61 0.803659867
62 buf_1_X_025:62 0.803659867
63 buf_1_X_025:63 0.803659867
64 buf_1_X_025:64 0.803659867
65 buf_1_X_025:65 0.803659867
66 buf_1_X_025:66 0.803659867
67 buf_1_X_025:67 0.803659867
68 buf_1_X_025:68 0.803659867
69 buf_1_X_025:69 0.803659867
70 buf_1_X_025:70 0.401829934
71 buf_1_X_025:71 0.803659867
72 buf_1_X_025:72 0.803659867
73 buf_1_X_025:73 0.803659867
74 buf_1_X_025:74 0.803659867
75 buf_1_X_025:75 0.803659867
76 buf_1_X_025:76 0.803659867
77 buf_1_X_025:77 0.803659867
78 buf_1_X_025:78 0.803659867
79 buf_1_X_025:79 0.803659867
80 buf_1_X_025:80 0.401829934
*RES
1 u0:X buf_1_X_025:1 0
2 buf_1_X_025:1 buf_1_X_025:2 726.441512
3 buf_1_X_025:2 buf_1_X_025:3 726.441512
4 buf_1_X_025:3 buf_1_X_025:4 726.441512
5 buf_1_X_025:4 buf_1_X_025:5 726.441512
6 buf_1_X_025:5 buf_1_X_025:6 726.441512
7 buf_1_X_025:6 buf_1_X_025:7 726.441512
8 buf_1_X_025:7 buf_1_X_025:8 726.441512
9 buf_1_X_025:8 buf_1_X_025:9 726.441512
10 buf_1_X_025:9 buf_1_X_025:10 726.441512
11 buf_1_X_025:10 buf_1_X_025:11 726.441512
12 buf_1_X_025:11 buf_1_X_025:12 726.441512
13 buf_1_X_025:12 buf_1_X_025:13 726.441512
14 buf_1_X_025:13 buf_1_X_025:14 726.441512
15 buf_1_X_025:14 buf_1_X_025:15 726.441512
16 buf_1_X_025:15 buf_1_X_025:16 726.441512
17 buf_1_X_025:16 buf_1_X_025:17 726.441512
18 buf_1_X_025:17 buf_1_X_025:18 726.441512
19 buf_1_X_025:18 buf_1_X_025:19 726.441512
20 buf_1_X_025:19 buf_1_X_025:20 726.441512
21 buf_1_X_025:20 buf_1_X_025:21 690.119437
22 buf_1_X_025:21 buf_1_X_025:22 690.119437
23 buf_1_X_025:22 buf_1_X_025:23 690.119437
24 buf_1_X_025:23 buf_1_X_025:24 690.119437
25 buf_1_X_025:24 buf_1_X_025:25 690.119437
26 buf_1_X_025:25 buf_1_X_025:26 690.119437
27 buf_1_X_025:26 buf_1_X_025:27 690.119437
28 buf_1_X_025:27 buf_1_X_025:28 690.119437
29 buf_1_X_025:28 buf_1_X_025:29 690.119437
30 buf_1_X_025:29 buf_1_X_025:30 690.119437
31 buf_1_X_025:30 buf_1_X_025:31 690.119437
32 buf_1_X_025:31 buf_1_X_025:32 690.119437
33 buf_1_X_025:32 buf_1_X_025:33 690.119437
34 buf_1_X_025:33 buf_1_X_025:34 690.119437
35 buf_1_X_025:34 buf_1_X_025:35 690.119437
36 buf_1_X_025:35 buf_1_X_025:36 690.119437
37 buf_1_X_025:36 buf_1_X_025:37 690.119437
38 buf_1_X_025:37 buf_1_X_025:38 690.119437
39 buf_1_X_025:38 buf_1_X_025:39 690.119437
40 buf_1_X_025:39 buf_1_X_025:40 690.119437
41 buf_1_X_025:40 u1:A 0
42 buf_1_X_025:30 buf_1_X_025:41 690.119437
43 buf_1_X_025:41 buf_1_X_025:42 690.119437
44 buf_1_X_025:42 buf_1_X_025:43 690.119437
45 buf_1_X_025:43 buf_1_X_025:44 690.119437
46 buf_1_X_025:44 buf_1_X_025:45 690.119437
47 buf_1_X_025:45 buf_1_X_025:46 690.119437
48 buf_1_X_025:46 buf_1_X_025:47 690.119437
49 buf_1_X_025:47 buf_1_X_025:48 690.119437
50 buf_1_X_025:48 buf_1_X_025:49 690.119437
51 buf_1_X_025:49 buf_1_X_025:50 690.119437
52 buf_1_X_025:50 u2:A 0
53 buf_1_X_025:20 buf_1_X_025:51 690.119437
54 buf_1_X_025:51 buf_1_X_025:52 690.119437
55 buf_1_X_025:52 buf_1_X_025:53 690.119437
56 buf_1_X_025:53 buf_1_X_025:54 690.119437
57 buf_1_X_025:54 buf_1_X_025:55 690.119437
58 buf_1_X_025:55 buf_1_X_025:56 690.119437
59 buf_1_X_025:56 buf_1_X_025:57 690.119437
60 buf_1_X_025:57 buf_1_X_025:58 690.119437
61 buf_1_X_025:58 buf_1_X_025:59 690.119437
62 buf_1_X_025:59 buf_1_X_025:60 690.119437
63 buf_1_X_025:60 buf_1_X_025:61 690.119437
64 buf_1_X_025:61 buf_1_X_025:62 690.119437
65 buf_1_X_025:62 buf_1_X_025:63 690.119437
66 buf_1_X_025:63 buf_1_X_025:64 690.119437
67 buf_1_X_025:64 buf_1_X_025:65 690.119437
68 buf_1_X_025:65 buf_1_X_025:66 690.119437
69 buf_1_X_025:66 buf_1_X_025:67 690.119437
70 buf_1_X_025:67 buf_1_X_025:68 690.119437
71 buf_1_X_025:68 buf_1_X_025:69 690.119437
72 buf_1_X_025:69 buf_1_X_025:70 690.119437
73 buf_1_X_025:70 u3:A 0
74 buf_1_X_025:60 buf_1_X_025:71 690.119437
75 buf_1_X_025:71 buf_1_X_025:72 690.119437
76 buf_1_X_025:72 buf_1_X_025:73 690.119437
77 buf_1_X_025:73 buf_1_X_025:74 690.119437
78 buf_1_X_025:74 buf_1_X_025:75 690.119437
79 buf_1_X_025:75 buf_1_X_025:76 690.119437
80 buf_1_X_025:76 buf_1_X_025:77 690.119437
81 buf_1_X_025:77 buf_1_X_025:78 690.119437
82 buf_1_X_025:78 buf_1_X_025:79 690.119437
83 buf_1_X_025:79 buf_1_X_025:80 690.119437
84 buf_1_X_025:80 u4:B 0
*END
