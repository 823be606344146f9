// Written by abceff nets -seed 1
// Case net fa_1_COUT_012: fa_1 COUT driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_012"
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

*D_NET fa_1_COUT_012 45.1980905
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_012:1 0.434597024
2 fa_1_COUT_012:2 0.869194048
3 fa_1_COUT_012:3 0.869194048
4 fa_1_COUT_012:4 0.869194048
5 fa_1_COUT_012:5 0.869194048
6 fa_1_COUT_012:6 0.869194048
7 fa_1_COUT_012:7 0.869194048
8 fa_1_COUT_012:8 0.869194048
9 fa_1_COUT_012:9 0.869194048
10 fa_1_COUT_012:10 0.869194048
11 fa_1_COUT_012:11 0.869194048
12 fa_1_COUT_012:12 0.869194048
13 fa_1_COUT_012:13 0.869194048
14 fa_1_COUT_012:14 0.869194048
15 fa_1_COUT_012:15 0.869194048
16 fa_1_COUT_012:16 0.869194048
17 fa_1_COUT_012:17 0.869194048
18 fa_1_COUT_012:18 0.869194048
19 fa_1_COUT_012:19 0.869194048
20 fa_1_COUT_012:20 0.869194048
21 fa_1_COUT_012:21 0.869194048
22 fa_1_COUT_012:22 0.869194048
23 fa_1_COUT_012:23 0.869194048
24 fa_1_COUT_012:24 0.869194048
25 fa_1_COUT_012:25 0.869194048
26 fa_1_COUT_012:26 0.869194048
27 fa_1_COUT_012:27 1.30379107
28 fa_1_COUT_012:28 0.869194048
29 fa_1_COUT_012:29 0.869194048
30 fa_1_COUT_012:30 0.869194048
31 fa_1_COUT_012:31 0.869194048
32 fa_1_COUT_012:32 0.869194048
33 fa_1_COUT_012:33 0.869194048
34 fa_1_COUT_012:34 0.869194048
35 fa_1_COUT_012:35 0.869194048
36 fa_1_COUT_012:36 0.869194048
37 fa_1_COUT_012:37 0.869194048
38 fa_1_COUT_012:38 0.869194048
39 fa_1_COUT_012:39 0.869194048
40 fa_1_COUT_012:40 0.434597024
41 fa_1_COUT_012:41 0.869194048
42 fa_1_COUT_012:42 0.869194048
43 fa_1_COUT_012:43 0.869194048
44 fa_1_COUT_012:44 0.869194048
45 fa_1_COUT_012:45 0.869194048
46 fa_1_COUT_012:46 0.869194048
47 fa_1_COUT_012:47 0.869194048
48 fa_1_COUT_012:48 0.869194048
49 fa_1_COUT_012:49 0.869194048
50 fa_1_COUT_012:50 0.869194048
51 fa_1_COUT_012:51 0.869194048
52 fa_1_COUT_012:52 0.869194048
53 fa_1_COUT_012:53 0.434597024
*RES
1 u0:COUT fa_1_COUT_012:1 0
2 fa_1_COUT_012:1 fa_1_COUT_012:2 746.395
3 fa_1_COUT_012:2 fa_1_COUT_012:3 746.395
4 fa_1_COUT_012:3 fa_1_COUT_012:4 746.395
5 fa_1_COUT_012:4 fa_1_COUT_012:5 746.395
6 fa_1_COUT_012:5 fa_1_COUT_012:6 746.395
7 fa_1_COUT_012:6 fa_1_COUT_012:7 746.395
8 fa_1_COUT_012:7 fa_1_COUT_012:8 746.395
9 fa_1_COUT_012:8 fa_1_COUT_012:9 746.395
10 fa_1_COUT_012:9 fa_1_COUT_012:10 746.395
11 fa_1_COUT_012:10 fa_1_COUT_012:11 746.395
12 fa_1_COUT_012:11 fa_1_COUT_012:12 746.395
13 fa_1_COUT_012:12 fa_1_COUT_012:13 746.395
14 fa_1_COUT_012:13 fa_1_COUT_012:14 746.395
15 fa_1_COUT_012:14 fa_1_COUT_012:15 746.395
16 fa_1_COUT_012:15 fa_1_COUT_012:16 746.395
17 fa_1_COUT_012:16 fa_1_COUT_012:17 746.395
18 fa_1_COUT_012:17 fa_1_COUT_012:18 746.395
19 fa_1_COUT_012:18 fa_1_COUT_012:19 746.395
20 fa_1_COUT_012:19 fa_1_COUT_012:20 746.395
21 fa_1_COUT_012:20 fa_1_COUT_012:21 746.395
22 fa_1_COUT_012:21 fa_1_COUT_012:22 746.395
23 fa_1_COUT_012:22 fa_1_COUT_012:23 746.395
24 fa_1_COUT_012:23 fa_1_COUT_012:24 746.395
25 fa_1_COUT_012:24 fa_1_COUT_012:25 746.395
26 fa_1_COUT_012:25 fa_1_COUT_012:26 746.395
27 fa_1_COUT_012:26 fa_1_COUT_012:27 746.395
28 fa_1_COUT_012:27 fa_1_COUT_012:28 746.395
29 fa_1_COUT_012:28 fa_1_COUT_012:29 746.395
30 fa_1_COUT_012:29 fa_1_COUT_012:30 746.395
31 fa_1_COUT_012:30 fa_1_COUT_012:31 746.395
32 fa_1_COUT_012:31 fa_1_COUT_012:32 746.395
33 fa_1_COUT_012:32 fa_1_COUT_012:33 746.395
34 fa_1_COUT_012:33 fa_1_COUT_012:34 746.395
35 fa_1_COUT_012:34 fa_1_COUT_012:35 746.395
36 fa_1_COUT_012:35 fa_1_COUT_012:36 746.395
37 fa_1_COUT_012:36 fa_1_COUT_012:37 746.395
38 fa_1_COUT_012:37 fa_1_COUT_012:38 746.395
39 fa_1_COUT_012:38 fa_1_COUT_012:39 746.395
40 fa_1_COUT_012:39 fa_1_COUT_012:40 746.395
41 fa_1_COUT_012:40 u1:A 0
42 fa_1_COUT_012:27 fa_1_COUT_012:41 746.395
43 fa_1_COUT_012:41 fa_1_COUT_012:42 746.395
44 fa_1_COUT_012:42 fa_1_COUT_012:43 746.395
45 fa_1_COUT_012:43 fa_1_COUT_012:44 746.395
46 fa_1_COUT_012:44 fa_1_COUT_012:45 746.395
47 fa_1_COUT_012:45 fa_1_COUT_012:46 746.395
48 fa_1_COUT_012:46 fa_1_COUT_012:47 746.395
49 fa_1_COUT_012:47 fa_1_COUT_012:48 746.395
50 fa_1_COUT_012:48 fa_1_COUT_012:49 746.395
51 fa_1_COUT_012:49 fa_1_COUT_012:50 746.395
52 fa_1_COUT_012:50 fa_1_COUT_012:51 746.395
53 fa_1_COUT_012:51 fa_1_COUT_012:52 746.395
54 fa_1_COUT_012:52 fa_1_COUT_012:53 746.395
55 fa_1_COUT_012:53 u2:A 0
*END
