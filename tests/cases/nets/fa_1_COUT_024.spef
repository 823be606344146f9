// Written by abceff nets -seed 1
// Case net fa_1_COUT_024: fa_1 COUT driving a chain of fanout 2 in met1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_024"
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

*D_NET fa_1_COUT_024 40.8710523
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:B I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_COUT_024:1 0.408710523
2 fa_1_COUT_024:2 0.817421045
3 fa_1_COUT_024:3 0.817421045
4 fa_1_COUT_024:4 0.817421045
5 fa_1_COUT_024:5 0.817421045
6 fa_1_COUT_024:6 0.817421045
7 fa_1_COUT_024:7 0.817421045
8 fa_1_COUT_024:8 0.817421045
9 fa_1_COUT_024:9 0.817421045
10 fa_1_COUT_024:10 0.817421045
11 fa_1_COUT_024:11 0.817421045
12 fa_1_COUT_024:12 0.817421045
13 fa_1_COUT_024:13 0.817421045
14 fa_1_COUT_024:14 0.817421045
15 fa_1_COUT_024:15 0.817421045
16 fa_1_COUT_024:16 0.817421045
17 fa_1_COUT_024:17 0.817421045
18 fa_1_COUT_024:18 0.817421045
19 fa_1_COUT_024:19 0.817421045
20 fa_1_COUT_024:20 0.817421045
21 fa_1_COUT_024:21 0.817421045
22 fa_1_COUT_024:22 0.817421045
23 fa_1_COUT_024:23 0.817421045
24 fa_1_COUT_024:24 0.817421045
25 fa_1_COUT_024:25 0.817421045
26 fa_1_COUT_024:26 0.817421045
27 fa_1_COUT_024:27 0.817421045
28 fa_1_COUT_024:28 0.817421045
29 fa_1_COUT_024:29 0.817421045
30 fa_1_COUT_024:30 0.817421045
31 fa_1_COUT_024:31 0.817421045
32 fa_1_COUT_024:32 0.817421045
33 fa_1_COUT_024:33 0.817421045
34 fa_1_COUT_024:34 0.817421045
35 fa_1_COUT_024:35 0.817421045
36 fa_1_COUT_024:36 0.817421045
37 fa_1_COUT_024:37 0.817421045
38 fa_1_COUT_024:38 0.817421045
39 fa_1_COUT_024:39 0.817421045
40 fa_1_COUT_024:40 0.817421045
41 fa_1_COUT_024:41 0.817421045
42 fa_1_COUT_024:42 0.817421045
43 fa_1_COUT_024:43 0.817421045
44 fa_1_COUT_024:44 0.817421045
45 fa_1_COUT_024:45 0.817421045
46 fa_1_COUT_024:46 0.817421045
47 fa_1_COUT_024:47 0.817421045
48 fa_1_COUT_024:48 0.817421045
49 fa_1_COUT_024:49 0.817421045
50 fa_1_COUT_024:50 0.817421045
51 fa_1_COUT_024:51 0.408710523
*RES
1 u0:COUT fa_1_COUT_024:1 0
2 fa_1_COUT_024:1 fa_1_COUT_024:2 8.61239779
3 fa_1_COUT_024:2 fa_1_COUT_024:3 8.61239779
4 fa_1_COUT_024:3 fa_1_COUT_024:4 8.61239779
5 fa_1_COUT_024:4 fa_1_COUT_024:5 8.61239779
6 fa_1_COUT_024:5 fa_1_COUT_024:6 8.61239779
7 fa_1_COUT_024:6 fa_1_COUT_024:7 8.61239779
8 fa_1_COUT_024:7 fa_1_COUT_024:8 8.61239779
9 fa_1_COUT_024:8 fa_1_COUT_024:9 8.61239779
10 fa_1_COUT_024:9 fa_1_COUT_024:10 8.61239779
11 fa_1_COUT_024:10 fa_1_COUT_024:11 8.61239779
12 fa_1_COUT_024:11 fa_1_COUT_024:12 8.61239779
13 fa_1_COUT_024:12 fa_1_COUT_024:13 8.61239779
14 fa_1_COUT_024:13 fa_1_COUT_024:14 8.61239779
15 fa_1_COUT_024:14 fa_1_COUT_024:15 8.61239779
16 fa_1_COUT_024:15 fa_1_COUT_024:16 8.61239779
17 fa_1_COUT_024:16 fa_1_COUT_024:17 8.61239779
18 fa_1_COUT_024:17 fa_1_COUT_024:18 8.61239779
19 fa_1_COUT_024:18 fa_1_COUT_024:19 8.61239779
20 fa_1_COUT_024:19 fa_1_COUT_024:20 8.61239779
21 fa_1_COUT_024:20 fa_1_COUT_024:21 8.61239779
22 fa_1_COUT_024:21 fa_1_COUT_024:22 8.61239779
23 fa_1_COUT_024:22 fa_1_COUT_024:23 8.61239779
24 fa_1_COUT_024:23 fa_1_COUT_024:24 8.61239779
25 fa_1_COUT_024:24 fa_1_COUT_024:25 8.61239779
26 fa_1_COUT_024:25 fa_1_COUT_024:26 8.61239779
27 fa_1_COUT_024:26 u1:B 0
28 fa_1_COUT_024:26 fa_1_COUT_024:27 8.61239779
29 fa_1_COUT_024:27 fa_1_COUT_024:28 8.61239779
30 fa_1_COUT_024:28 fa_1_COUT_024:29 8.61239779
31 fa_1_COUT_024:29 fa_1_COUT_024:30 8.61239779
32 fa_1_COUT_024:30 fa_1_COUT_024:31 8.61239779
33 fa_1_COUT_024:31 fa_1_COUT_024:32 8.61239779
34 fa_1_COUT_024:32 fa_1_COUT_024:33 8.61239779
35 fa_1_COUT_024:33 fa_1_COUT_024:34 8.61239779
36 fa_1_COUT_024:34 fa_1_COUT_024:35 8.61239779
37 fa_1_COUT_024:35 fa_1_COUT_024:36 8.61239779
38 fa_1_COUT_024:36 fa_1_COUT_024:37 8.61239779
39 fa_1_COUT_024:37 fa_1_COUT_024:38 8.61239779
40 fa_1_COUT_024:38 fa_1_COUT_024:39 8.61239779
41 fa_1_COUT_024:39 fa_1_COUT_024:40 8.61239779
42 fa_1_COUT_024:40 fa_1_COUT_024:41 8.61239779
43 fa_1_COUT_024:41 fa_1_COUT_024:42 8.61239779
44 fa_1_COUT_024:42 fa_1_COUT_024:43 8.61239779
45 fa_1_COUT_024:43 fa_1_COUT_024:44 8.61239779
46 fa_1_COUT_024:44 fa_1_COUT_024:45 8.61239779
47 fa_1_COUT_024:45 fa_1_COUT_024:46 8.61239779
48 fa_1_COUT_024:46 fa_1_COUT_024:47 8.61239779
49 fa_1_COUT_024:47 fa_1_COUT_024:48 8.61239779
50 fa_1_COUT_024:48 fa_1_COUT_024:49 8.61239779
51 fa_1_COUT_024:49 fa_1_COUT_024:50 8.61239779
52 fa_1_COUT_024:50 fa_1_COUT_024:51 8.61239779
53 fa_1_COUT_024:51 u2:A 0
*END
