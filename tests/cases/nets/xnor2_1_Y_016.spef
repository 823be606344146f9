// Written by abceff nets -seed 1
// Case net xnor2_1_Y_016: xnor2_1 Y driving a chain of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_016"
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

*D_NET xnor2_1_Y_016 54.0009599
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_016:1 0.435491612
2 xnor2_1_Y_016:2 0.870983224
3 xnor2_1_Y_016:3 0.870983224
4 xnor2_1_Y_016:4 0.870983224
5 xnor2_1_Y_016:5 0.870983224
6 xnor2_1_Y_016:6 0.870983224
7 xnor2_1_Y_016:7 0.870983224
8 xnor2_1_Y_016:8 0.870983224
9 xnor2_1_Y_016:9 0.870983224
10 xnor2_1_Y_016:10 0.870983224
11 xnor2_1_Y_016:11 0.870983224
12 xnor2_1_Y_016:12 0.870983224
13 xnor2_1_Y_016:13 0.870983224
14 xnor2_1_Y_016:14 0.870983224
15 xnor2_1_Y_016:15 0.870983224
16 xnor2_1_Y_016:16 0.870983224
17 xnor2_1_Y_016:17 0.870983224
18 xnor2_1_Y_016:18 0.870983224
19 xnor2_1_Y_016:19 0.870983224
20 xnor2_1_Y_016:20 0.870983224
21 xnor2_1_Y_016:21 0.870983224
22 xnor2_1_Y_016:22 0.870983224
23 xnor2_1_Y_016:23 0.870983224
24 xnor2_1_Y_016:24 0.870983224
25 xnor2_1_Y_016:25 0.870983224
26 xnor2_1_Y_016:26 0.870983224
27 xnor2_1_Y_016:27 0.870983224
28 xnor2_1_Y_016:28 0.870983224
29 xnor2_1_Y_016:29 0.870983224
30 xnor2_1_Y_016:30 0.870983224
31 xnor2_1_Y_016:31 0.870983224
32 xnor2_1_Y_016:32 0.870983224
33 xnor2_1_Y_016:33 0.870983224
34 xnor2_1_Y_016:34 0.870983224
35 xnor2_1_Y_016:35 0.870983224
36 xnor2_1_Y_016:36 0.870983224
37 xnor2_1_Y_016:37 0.870983224
38 xnor2_1_Y_016:38 0.870983224
39 xnor2_1_Y_016:39 0.870983224
40 xnor2_1_Y_016:40 0.870983224
41 xnor2_1_Y_016:41 0.870983224
42 xnor2_1_Y_016:42 0.870983224
43 xnor2_1_Y_016:43 0.870983224
44 xnor2_1_Y_016:44 0.870983224
45 xnor2_1_Y_016:45 0.870983224
46 xnor2_1_Y_016:46 0.870983224
47 xnor2_1_Y_016:47 0.870983224
48 xnor2_1_Y_016:48 0.870983224
49 xnor2_1_Y_016:49 0.870983224
50 xnor2_1_Y_016:50 0.870983224
51 xnor2_1_Y_016:51 0.870983224
52 xnor2_1_Y_016:52 0.870983224
53 xnor2_1_Y_016:53 0.870983224
54 xnor2_1_Y_016:54 0.870983224
55 xnor2_1_Y_016:55 0.870983224
56 xnor2_1_Y_016:56 0.870983224
57 xnor2_1_Y_016:57 0.870983224
58 xnor2_1_Y_016:58 0.870983224
59 xnor2_1_Y_016:59 0.870983224
60 xnor2_1_Y_016:60 0.870983224
61 xnor2_1_Y_016:61 0.870983224
62 xnor2_1_Y_016:62 0.870983224
63 xnor2_1_Y_016:63 0.435491612
*RES
1 u0:Y xnor2_1_Y_016:1 0
2 xnor2_1_Y_016:1 xnor2_1_Y_016:2 747.931403
3 xnor2_1_Y_016:2 xnor2_1_Y_016:3 747.931403
4 xnor2_1_Y_016:3 xnor2_1_Y_016:4 747.931403
5 xnor2_1_Y_016:4 xnor2_1_Y_016:5 747.931403
6 xnor2_1_Y_016:5 xnor2_1_Y_016:6 747.931403
7 xnor2_1_Y_016:6 xnor2_1_Y_016:7 747.931403
8 xnor2_1_Y_016:7 xnor2_1_Y_016:8 747.931403
9 xnor2_1_Y_016:8 xnor2_1_Y_016:9 747.931403
10 xnor2_1_Y_016:9 xnor2_1_Y_016:10 747.931403
11 xnor2_1_Y_016:10 xnor2_1_Y_016:11 747.931403
12 xnor2_1_Y_016:11 xnor2_1_Y_016:12 747.931403
13 xnor2_1_Y_016:12 xnor2_1_Y_016:13 747.931403
14 xnor2_1_Y_016:13 xnor2_1_Y_016:14 747.931403
15 xnor2_1_Y_016:14 xnor2_1_Y_016:15 747.931403
16 xnor2_1_Y_016:15 xnor2_1_Y_016:16 747.931403
17 xnor2_1_Y_016:16 xnor2_1_Y_016:17 747.931403
18 xnor2_1_Y_016:17 xnor2_1_Y_016:18 747.931403
19 xnor2_1_Y_016:18 xnor2_1_Y_016:19 747.931403
20 xnor2_1_Y_016:19 xnor2_1_Y_016:20 747.931403
21 xnor2_1_Y_016:20 xnor2_1_Y_016:21 747.931403
22 xnor2_1_Y_016:21 xnor2_1_Y_016:22 747.931403
23 xnor2_1_Y_016:22 xnor2_1_Y_016:23 747.931403
24 xnor2_1_Y_016:23 xnor2_1_Y_016:24 747.931403
25 xnor2_1_Y_016:24 xnor2_1_Y_016:25 747.931403
26 xnor2_1_Y_016:25 xnor2_1_Y_016:26 747.931403
27 xnor2_1_Y_016:26 xnor2_1_Y_016:27 747.931403
28 xnor2_1_Y_016:27 xnor2_1_Y_016:28 747.931403
29 xnor2_1_Y_016:28 xnor2_1_Y_016:29 747.931403
30 xnor2_1_Y_016:29 xnor2_1_Y_016:30 747.931403
31 xnor2_1_Y_016:30 xnor2_1_Y_016:31 747.931403
32 xnor2_1_Y_016:31 xnor2_1_Y_016:32 747.931403
33 xnor2_1_Y_016:32 xnor2_1_Y_016:33 747.931403
34 xnor2_1_Y_016:33 xnor2_1_Y_016:34 747.931403
35 xnor2_1_Y_016:34 xnor2_1_Y_016:35 747.931403
36 xnor2_1_Y_016:35 xnor2_1_Y_016:36 747.931403
37 xnor2_1_Y_016:36 xnor2_1_Y_016:37 747.931403
38 xnor2_1_Y_016:37 xnor2_1_Y_016:38 747.931403
39 xnor2_1_Y_016:38 xnor2_1_Y_016:39 747.931403
40 xnor2_1_Y_016:39 xnor2_1_Y_016:40 747.931403
41 xnor2_1_Y_016:40 xnor2_1_Y_016:41 747.931403
42 xnor2_1_Y_016:41 xnor2_1_Y_016:42 747.931403
43 xnor2_1_Y_016:42 xnor2_1_Y_016:43 747.931403
44 xnor2_1_Y_016:43 xnor2_1_Y_016:44 747.931403
45 xnor2_1_Y_016:44 xnor2_1_Y_016:45 747.931403
46 xnor2_1_Y_016:45 xnor2_1_Y_016:46 747.931403
47 xnor2_1_Y_016:46 xnor2_1_Y_016:47 747.931403
48 xnor2_1_Y_016:47 xnor2_1_Y_016:48 747.931403
49 xnor2_1_Y_016:48 xnor2_1_Y_016:49 747.931403
50 xnor2_1_Y_016:49 xnor2_1_Y_016:50 747.931403
51 xnor2_1_Y_016:50 xnor2_1_Y_016:51 747.931403
52 xnor2_1_Y_016:51 xnor2_1_Y_016:52 747.931403
53 xnor2_1_Y_016:52 xnor2_1_Y_016:53 747.931403
54 xnor2_1_Y_016:53 xnor2_1_Y_016:54 747.931403
55 xnor2_1_Y_016:54 xnor2_1_Y_016:55 747.931403
56 xnor2_1_Y_016:55 xnor2_1_Y_016:56 747.931403
57 xnor2_1_Y_016:56 xnor2_1_Y_016:57 747.931403
58 xnor2_1_Y_016:57 xnor2_1_Y_016:58 747.931403
59 xnor2_1_Y_016:58 xnor2_1_Y_016:59 747.931403
60 xnor2_1_Y_016:59 xnor2_1_Y_016:60 747.931403
61 xnor2_1_Y_016:60 xnor2_1_Y_016:61 747.931403
62 xnor2_1_Y_016:61 xnor2_1_Y_016:62 747.931403
63 xnor2_1_Y_016:62 xnor2_1_Y_016:63 747.931403
64 xnor2_1_Y_016:63 u1:A 0
*END
