// Written by abceff nets -seed 1
// Case net buf_1_X_027: buf_1 X driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_027"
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

*D_NET buf_1_X_027 68.2087416
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 buf_1_X_027:1 0.437235523
2 buf_1_X_027:2 0.874471047
3 buf_1_X_027:3 0.874471047
4 buf_1_X_027:4 0.874471047
5 buf_1_X_027:5 0.874471047
6 buf_1_X_027:6 0.874471047
7 buf_1_X_027:7 0.874471047
8 buf_1_X_027:8 0.874471047
9 buf_1_X_027:9 0.874471047
10 buf_1_X_027:10 0.874471047
11 buf_1_X_027:11 0.874471047
12 buf_1_X_027:12 0.874471047
13 buf_1_X_027:13 0.874471047
14 buf_1_X_027:14 0.874471047
15 buf_1_X_027:15 0.874471047
16 buf_1_X_027:16 0.874471047
17 buf_1_X_027:17 0.874471047
18 buf_1_X_027:18 0.874471047
19 buf_1_X_027:19 0.874471047
20 buf_1_X_027:20 0.874471047
21 buf_1_X_027:21 0.874471047
22 buf_1_X_027:22 0.874471047
23 buf_1_X_027:23 0.874471047
24 buf_1_X_027:24 0.874471047
25 buf_1_X_027:25 0.874471047
26 buf_1_X_027:26 0.874471047
27 buf_1_X_027:27 0.874471047
28 buf_1_X_027:28 0.874471047
29 buf_1_X_027:29 0.874471047
30 buf_1_X_027:30 0.874471047
31 buf_1_X_027:31 0.874471047
32 buf_1_X_027:32 0.874471047
33 buf_1_X_027:33 0.874471047
34 buf_1_X_027:34 0.874471047
35 buf_1_X_027:35 0.874471047
36 buf_1_X_027:36 0.874471047
37 buf_1_X_027:37 0.874471047
38 buf_1_X_027:38 0.874471047
39 buf_1_X_027:39 0.874471047
40 buf_1_X_027:40 1.28984479
41 buf_1_X_027:41 0.85260927
42 buf_1_X_027:42 0.85260927
43 buf_1_X_027:43 0.85260927
44 buf_1_X_027:44 0.85260927
45 buf_1_X_027:45 0.85260927
46 buf_1_X_027:46 0.85260927
47 buf_1_X_027:47 0.85260927
48 buf_1_X_027:48 0.85260927
49 buf_1_X_027:49 0.85260927
50 buf_1_X_027:50 0.85260927
51 buf_1_X_027:51 0.85260927
52 buf_1_X_027:52 0.85260927
53 buf_1_X_027:53 0.85260927
54 buf_1_X_027:54 0.85260927
55 buf_1_X_027:55 0.85260927
56 buf_1_X_027:56 0.85260927
57 buf_1_X_027:57 0.85260927
58 buf_1_X_027:58 0.85260927
59 buf_1_X_027:59 0.85260927
60 buf_1_X_027:60 0.426304635
61 buf_1_X_027:61 0.85260927
62 buf_1_X_027:62 0.85260927
63 buf_1_X_027:63 0.85260927
64 buf_1_X_027:64 0.85260927
65 buf_1_X_027:65 0.85260927
66 buf_1_X_027:66 0.85260927
67 buf_1_X_027:67 0.85260927
68 buf_1_X_027:68 0.85260927
69 buf_1_X_027:69 0.85260927
70 buf_1_X_027:70 0.85260927
71 buf_1_X_027:71 0.85260927
72 buf_1_X_027:72 0.85260927
73 buf_1_X_027:73 0.85260927
74 buf_1_X_027:74 0.85260927
75 buf_1_X_027:75 0.85260927
76 buf_1_X_027:76 0.85260927
77 buf_1_X_027:77 0.85260927
78 buf_1_X_027:78 0.85260927
79 buf_1_X_027:79 0.85260927
80 buf_1_X_027:80 0.426304635
*RES
1 u0:X buf_1_X_027:1 0
2 buf_1_X_027:1 buf_1_X_027:2 750.926469
3 buf_1_X_027:2 buf_1_X_027:3 750.926469
4 buf_1_X_027:3 buf_1_X_027:4 750.926469
5 buf_1_X_027:4 buf_1_X_027:5 750.926469
6 buf_1_X_027:5 buf_1_X_027:6 750.926469
7 buf_1_X_027:6 buf_1_X_027:7 750.926469
8 buf_1_X_027:7 buf_1_X_027:8 750.926469
9 buf_1_X_027:8 buf_1_X_027:9 750.926469
10 buf_1_X_027:9 buf_1_X_027:10 750.926469
11 buf_1_X_027:10 buf_1_X_027:11 750.926469
12 buf_1_X_027:11 buf_1_X_027:12 750.926469
13 buf_1_X_027:12 buf_1_X_027:13 750.926469
14 buf_1_X_027:13 buf_1_X_027:14 750.926469
15 buf_1_X_027:14 buf_1_X_027:15 750.926469
16 buf_1_X_027:15 buf_1_X_027:16 750.926469
17 buf_1_X_027:16 buf_1_X_027:17 750.926469
18 buf_1_X_027:17 buf_1_X_027:18 750.926469
19 buf_1_X_027:18 buf_1_X_027:19 750.926469
20 buf_1_X_027:19 buf_1_X_027:20 750.926469
21 buf_1_X_027:20 buf_1_X_027:21 750.926469
22 buf_1_X_027:21 buf_1_X_027:22 750.926469
23 buf_1_X_027:22 buf_1_X_027:23 750.926469
24 buf_1_X_027:23 buf_1_X_027:24 750.926469
25 buf_1_X_027:24 buf_1_X_027:25 750.926469
26 buf_1_X_027:25 buf_1_X_027:26 750.926469
27 buf_1_X_027:26 buf_1_X_027:27 750.926469
28 buf_1_X_027:27 buf_1_X_027:28 750.926469
29 buf_1_X_027:28 buf_1_X_027:29 750.926469
30 buf_1_X_027:29 buf_1_X_027:30 750.926469
31 buf_1_X_027:30 buf_1_X_027:31 750.926469
32 buf_1_X_027:31 buf_1_X_027:32 750.926469
33 buf_1_X_027:32 buf_1_X_027:33 750.926469
34 buf_1_X_027:33 buf_1_X_027:34 750.926469
35 buf_1_X_027:34 buf_1_X_027:35 750.926469
36 buf_1_X_027:35 buf_1_X_027:36 750.926469
37 buf_1_X_027:36 buf_1_X_027:37 750.926469
38 buf_1_X_027:37 buf_1_X_027:38 750.926469
39 buf_1_X_027:38 buf_1_X_027:39 750.926469
40 buf_1_X_027:39 buf_1_X_027:40 750.926469
41 buf_1_X_027:40 buf_1_X_027:41 732.153307
42 buf_1_X_027:41 buf_1_X_027:42 732.153307
43 buf_1_X_027:42 buf_1_X_027:43 732.153307
44 buf_1_X_027:43 buf_1_X_027:44 732.153307
45 buf_1_X_027:44 buf_1_X_027:45 732.153307
46 buf_1_X_027:45 buf_1_X_027:46 732.153307
47 buf_1_X_027:46 buf_1_X_027:47 732.153307
48 buf_1_X_027:47 buf_1_X_027:48 732.153307
49 buf_1_X_027:48 buf_1_X_027:49 732.153307
50 buf_1_X_027:49 buf_1_X_027:50 732.153307
51 buf_1_X_027:50 buf_1_X_027:51 732.153307
52 buf_1_X_027:51 buf_1_X_027:52 732.153307
53 buf_1_X_027:52 buf_1_X_027:53 732.153307
54 buf_1_X_027:53 buf_1_X_027:54 732.153307
55 buf_1_X_027:54 buf_1_X_027:55 732.153307
56 buf_1_X_027:55 buf_1_X_027:56 732.153307
57 buf_1_X_027:56 buf_1_X_027:57 732.153307
58 buf_1_X_027:57 buf_1_X_027:58 732.153307
59 buf_1_X_027:58 buf_1_X_027:59 732.153307
60 buf_1_X_027:59 buf_1_X_027:60 732.153307
61 buf_1_X_027:60 u1:A 0
62 buf_1_X_027:40 buf_1_X_027:61 732.153307
63 buf_1_X_027:61 buf_1_X_027:62 732.153307
64 buf_1_X_027:62 buf_1_X_027:63 732.153307
65 buf_1_X_027:63 buf_1_X_027:64 732.153307
66 buf_1_X_027:64 buf_1_X_027:65 732.153307
67 buf_1_X_027:65 buf_1_X_027:66 732.153307
68 buf_1_X_027:66 buf_1_X_027:67 732.153307
69 buf_1_X_027:67 buf_1_X_027:68 732.153307
70 buf_1_X_027:68 buf_1_X_027:69 732.153307
71 buf_1_X_027:69 buf_1_X_027:70 732.153307
72 buf_1_X_027:70 buf_1_X_027:71 732.153307
73 buf_1_X_027:71 buf_1_X_027:72 732.153307
74 buf_1_X_027:72 buf_1_X_027:73 732.153307
75 buf_1_X_027:73 buf_1_X_027:74 732.153307
76 buf_1_X_027:74 buf_1_X_027:75 732.153307
77 buf_1_X_027:75 buf_1_X_027:76 732.153307
78 buf_1_X_027:76 buf_1_X_027:77 732.153307
79 buf_1_X_027:77 buf_1_X_027:78 732.153307
80 buf_1_X_027:78 buf_1_X_027:79 732.153307
81 buf_1_X_027:79 buf_1_X_027:80 732.153307
82 buf_1_X_027:80 u2:B 0
*END
