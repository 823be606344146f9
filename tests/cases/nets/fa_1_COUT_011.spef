// Written by abceff nets -seed 1
// Case net fa_1_COUT_011: fa_1 COUT driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_COUT_011"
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

*D_NET fa_1_COUT_011 39.2372379
*CONN
*I u0:COUT O *D sky130_fd_sc_hd__fa_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 fa_1_COUT_011:1 0.426491717
2 fa_1_COUT_011:2 0.852983433
3 fa_1_COUT_011:3 0.852983433
4 fa_1_COUT_011:4 0.852983433
5 fa_1_COUT_011:5 0.852983433
6 fa_1_COUT_011:6 0.852983433
7 fa_1_COUT_011:7 0.852983433
8 fa_1_COUT_011:8 0.852983433
9 fa_1_COUT_011:9 0.852983433
10 fa_1_COUT_011:10 0.852983433
11 fa_1_COUT_011:11 0.852983433
12 fa_1_COUT_011:12 0.852983433
13 fa_1_COUT_011:13 0.852983433
14 fa_1_COUT_011:14 0.852983433
15 fa_1_COUT_011:15 0.852983433
16 fa_1_COUT_011:16 0.852983433
17 fa_1_COUT_011:17 0.852983433
18 fa_1_COUT_011:18 0.852983433
19 fa_1_COUT_011:19 0.852983433
20 fa_1_COUT_011:20 0.852983433
21 fa_1_COUT_011:21 0.852983433
22 fa_1_COUT_011:22 0.852983433
23 fa_1_COUT_011:23 0.852983433
24 fa_1_COUT_011:24 1.24393417
25 fa_1_COUT_011:25 0.817442457
26 fa_1_COUT_011:26 0.817442457
27 fa_1_COUT_011:27 0.817442457
28 fa_1_COUT_011:28 0.817442457
29 fa_1_COUT_011:29 0.817442457
30 fa_1_COUT_011:30 0.817442457
31 fa_1_COUT_011:31 0.817442457
32 fa_1_COUT_011:32 0.817442457
33 fa_1_COUT_011:33 0.817442457
34 fa_1_COUT_011:34 0.817442457
35 fa_1_COUT_011:35 0.817442457
36 fa_1_COUT_011:36 0.408721228
37 fa_1_COUT_011:37 0.817442457
38 fa_1_COUT_011:38 0.817442457
39 fa_1_COUT_011:39 0.817442457
40 fa_1_COUT_011:40 0.817442457
41 fa_1_COUT_011:41 0.817442457
42 fa_1_COUT_011:42 0.817442457
43 fa_1_COUT_011:43 0.817442457
44 fa_1_COUT_011:44 0.817442457
45 fa_1_COUT_011:45 0.817442457
46 fa_1_COUT_011:46 0.817442457
47 fa_1_COUT_011:47 0.817442457
48 fa_1_COUT_011:48 0.408721228
*RES
1 u0:COUT fa_1_COUT_011:1 0
2 fa_1_COUT_011:1 fa_1_COUT_011:2 732.474608
3 fa_1_COUT_011:2 fa_1_COUT_011:3 732.474608
4 fa_1_COUT_011:3 fa_1_COUT_011:4 732.474608
5 fa_1_COUT_011:4 fa_1_COUT_011:5 732.474608
6 fa_1_COUT_011:5 fa_1_COUT_011:6 732.474608
7 fa_1_COUT_011:6 fa_1_COUT_011:7 732.474608
8 fa_1_COUT_011:7 fa_1_COUT_011:8 732.474608
9 fa_1_COUT_011:8 fa_1_COUT_011:9 732.474608
10 fa_1_COUT_011:9 fa_1_COUT_011:10 732.474608
11 fa_1_COUT_011:10 fa_1_COUT_011:11 732.474608
12 fa_1_COUT_011:11 fa_1_COUT_011:12 732.474608
13 fa_1_COUT_011:12 fa_1_COUT_011:13 732.474608
14 fa_1_COUT_011:13 fa_1_COUT_011:14 732.474608
15 fa_1_COUT_011:14 fa_1_COUT_011:15 732.474608
16 fa_1_COUT_011:15 fa_1_COUT_011:16 732.474608
17 fa_1_COUT_011:16 fa_1_COUT_011:17 732.474608
18 fa_1_COUT_011:17 fa_1_COUT_011:18 732.474608
19 fa_1_COUT_011:18 fa_1_COUT_011:19 732.474608
20 fa_1_COUT_011:19 fa_1_COUT_011:20 732.474608
21 fa_1_COUT_011:20 fa_1_COUT_011:21 732.474608
22 fa_1_COUT_011:21 fa_1_COUT_011:22 732.474608
23 fa_1_COUT_011:22 fa_1_COUT_011:23 732.474608
24 fa_1_COUT_011:23 fa_1_COUT_011:24 732.474608
25 fa_1_COUT_011:24 fa_1_COUT_011:25 701.954833
26 fa_1_COUT_011:25 fa_1_COUT_011:26 701.954833
27 fa_1_COUT_011:26 fa_1_COUT_011:27 701.954833
28 fa_1_COUT_011:27 fa_1_COUT_011:28 701.954833
29 fa_1_COUT_011:28 fa_1_COUT_011:29 701.954833
30 fa_1_COUT_011:29 fa_1_COUT_011:30 701.954833
31 fa_1_COUT_011:30 fa_1_COUT_011:31 701.954833
32 fa_1_COUT_011:31 fa_1_COUT_011:32 701.954833
33 fa_1_COUT_011:32 fa_1_COUT_011:33 701.954833
34 fa_1_COUT_011:33 fa_1_COUT_011:34 701.954833
35 fa_1_COUT_011:34 fa_1_COUT_011:35 701.954833
36 fa_1_COUT_011:35 fa_1_COUT_011:36 701.954833
37 fa_1_COUT_011:36 u1:A 0
38 fa_1_COUT_011:24 fa_1_COUT_011:37 701.954833
39 fa_1_COUT_011:37 fa_1_COUT_011:38 701.954833
40 fa_1_COUT_011:38 fa_1_COUT_011:39 701.954833
41 fa_1_COUT_011:39 fa_1_COUT_011:40 701.954833
42 fa_1_COUT_011:40 fa_1_COUT_011:41 701.954833
43 fa_1_COUT_011:41 fa_1_COUT_011:42 701.954833
44 fa_1_COUT_011:42 fa_1_COUT_011:43 701.954833
45 fa_1_COUT_011:43 fa_1_COUT_011:44 701.954833
46 fa_1_COUT_011:44 fa_1_COUT_011:45 701.954833
47 fa_1_COUT_011:45 fa_1_COUT_011:46 701.954833
48 fa_1_COUT_011:46 fa_1_COUT_011:47 701.954833
49 fa_1_COUT_011:47 fa_1_COUT_011:48 701.954833
50 fa_1_COUT_011:48 u2:A 0
*END
