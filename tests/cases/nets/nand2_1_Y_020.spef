// Written by abceff nets -seed 1
// Case net nand2_1_Y_020: nand2_1 Y driving a star of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "nand2_1_Y_020"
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

*D_NET nand2_1_Y_020 39.8646082
*CONN
*I u0:Y O *D sky130_fd_sc_hd__nand2_1
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 nand2_1_Y_020:1 0.433310959
2 nand2_1_Y_020:2 0.866621918
3 nand2_1_Y_020:3 0.866621918
4 nand2_1_Y_020:4 0.866621918
5 nand2_1_Y_020:5 0.866621918
6 nand2_1_Y_020:6 0.866621918
7 nand2_1_Y_020:7 0.866621918
8 nand2_1_Y_020:8 0.866621918
9 nand2_1_Y_020:9 0.866621918
10 nand2_1_Y_020:10 0.866621918
11 nand2_1_Y_020:11 0.866621918
12 nand2_1_Y_020:12 0.866621918
13 nand2_1_Y_020:13 0.866621918
14 nand2_1_Y_020:14 0.866621918
15 nand2_1_Y_020:15 0.866621918
16 nand2_1_Y_020:16 0.866621918
17 nand2_1_Y_020:17 0.866621918
18 nand2_1_Y_020:18 0.866621918
19 nand2_1_Y_020:19 0.866621918
20 nand2_1_Y_020:20 0.866621918
21 nand2_1_Y_020:21 0.866621918
22 nand2_1_Y_020:22 0.866621918
23 nand2_1_Y_020:23 0.866621918
24 nand2_1_Y_020:24 0.866621918
25 nand2_1_Y_020:25 0.866621918
26 nand2_1_Y_020:26 0.866621918
27 nand2_1_Y_020:27 0.866621918
28 nand2_1_Y_020:28 0.866621918
29 nand2_1_Y_020:29 0.866621918
30 nand2_1_Y_020:30 0.866621918
31 nand2_1_Y_020:31 0.866621918
32 nand2_1_Y_020:32 0.866621918
33 nand2_1_Y_020:33 0.866621918
34 nand2_1_Y_020:34 0.866621918
35 nand2_1_Y_020:35 0.866621918
36 nand2_1_Y_020:36 0.866621918
37 nand2_1_Y_020:37 0.866621918
38 nand2_1_Y_020:38 0.866621918
39 nand2_1_Y_020:39 0.866621918
40 nand2_1_Y_020:40 0.866621918
41 nand2_1_Y_020:41 0.866621918
42 nand2_1_Y_020:42 0.866621918
43 nand2_1_Y_020:43 0.866621918
44 nand2_1_Y_020:44 0.866621918
45 nand2_1_Y_020:45 0.866621918
46 nand2_1_Y_020:46 0.866621918
47 nand2_1_Y_020:47 0.433310959
*RES
1 u0:Y nand2_1_Y_020:1 0
2 nand2_1_Y_020:1 nand2_1_Y_020:2 744.186258
3 nand2_1_Y_020:2 nand2_1_Y_020:3 744.186258
4 nand2_1_Y_020:3 nand2_1_Y_020:4 744.186258
5 nand2_1_Y_020:4 nand2_1_Y_020:5 744.186258
6 nand2_1_Y_020:5 nand2_1_Y_020:6 744.186258
7 nand2_1_Y_020:6 nand2_1_Y_020:7 744.186258
8 nand2_1_Y_020:7 nand2_1_Y_020:8 744.186258
9 nand2_1_Y_020:8 nand2_1_Y_020:9 744.186258
10 nand2_1_Y_020:9 nand2_1_Y_020:10 744.186258
11 nand2_1_Y_020:10 nand2_1_Y_020:11 744.186258
12 nand2_1_Y_020:11 nand2_1_Y_020:12 744.186258
13 nand2_1_Y_020:12 nand2_1_Y_020:13 744.186258
14 nand2_1_Y_020:13 nand2_1_Y_020:14 744.186258
15 nand2_1_Y_020:14 nand2_1_Y_020:15 744.186258
16 nand2_1_Y_020:15 nand2_1_Y_020:16 744.186258
17 nand2_1_Y_020:16 nand2_1_Y_020:17 744.186258
18 nand2_1_Y_020:17 nand2_1_Y_020:18 744.186258
19 nand2_1_Y_020:18 nand2_1_Y_020:19 744.186258
20 nand2_1_Y_020:19 nand2_1_Y_020:20 744.186258
21 nand2_1_Y_020:20 nand2_1_Y_020:21 744.186258
22 nand2_1_Y_020:21 nand2_1_Y_020:22 744.186258
23 nand2_1_Y_020:22 nand2_1_Y_020:23 744.186258
24 nand2_1_Y_020:23 nand2_1_Y_020:24 744.186258
25 nand2_1_Y_020:24 nand2_1_Y_020:25 744.186258
26 nand2_1_Y_020:25 nand2_1_Y_020:26 744.186258
27 nand2_1_Y_020:26 nand2_1_Y_020:27 744.186258
28 nand2_1_Y_020:27 nand2_1_Y_020:28 744.186258
29 nand2_1_Y_020:28 nand2_1_Y_020:29 744.186258
30 nand2_1_Y_020:29 nand2_1_Y_020:30 744.186258
31 nand2_1_Y_020:30 nand2_1_Y_020:31 744.186258
32 nand2_1_Y_020:31 nand2_1_Y_020:32 744.186258
33 nand2_1_Y_020:32 nand2_1_Y_020:33 744.186258
34 nand2_1_Y_020:33 nand2_1_Y_020:34 744.186258
35 nand2_1_Y_020:34 nand2_1_Y_020:35 744.186258
36 nand2_1_Y_020:35 nand2_1_Y_020:36 744.186258
37 nand2_1_Y_020:36 nand2_1_Y_020:37 744.186258
38 nand2_1_Y_020:37 nand2_1_Y_020:38 744.186258
39 nand2_1_Y_020:38 nand2_1_Y_020:39 744.186258
40 nand2_1_Y_020:39 nand2_1_Y_020:40 744.186258
41 nand2_1_Y_020:40 nand2_1_Y_020:41 744.186258
42 nand2_1_Y_020:41 nand2_1_Y_020:42 744.186258
43 nand2_1_Y_020:42 nand2_1_Y_020:43 744.186258
44 nand2_1_Y_020:43 nand2_1_Y_020:44 744.186258
45 nand2_1_Y_020:44 nand2_1_Y_020:45 744.186258
46 nand2_1_Y_020:45 nand2_1_Y_020:46 744.186258
47 nand2_1_Y_020:46 nand2_1_Y_020:47 744.186258
48 nand2_1_Y_020:47 u1:B 0
*END
