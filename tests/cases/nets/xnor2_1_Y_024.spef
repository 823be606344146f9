// Written by abceff nets -seed 1
// Case net xnor2_1_Y_024: xnor2_1 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "xnor2_1_Y_024"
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

*D_NET xnor2_1_Y_024 41.4222885
*CONN
*I u0:Y O *D sky130_fd_sc_hd__xnor2_1
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 xnor2_1_Y_024:1 0.436024089
2 xnor2_1_Y_024:2 0.872048179
3 xnor2_1_Y_024:3 0.872048179
4 xnor2_1_Y_024:4 0.872048179
5 xnor2_1_Y_024:5 0.872048179
6 xnor2_1_Y_024:6 0.872048179
7 xnor2_1_Y_024:7 0.872048179
8 xnor2_1_Y_024:8 0.872048179
9 xnor2_1_Y_024:9 0.872048179
10 xnor2_1_Y_024:10 0.872048179
11 xnor2_1_Y_024:11 0.872048179
12 xnor2_1_Y_024:12 0.872048179
13 xnor2_1_Y_024:13 0.872048179
14 xnor2_1_Y_024:14 0.872048179
15 xnor2_1_Y_024:15 0.872048179
16 xnor2_1_Y_024:16 0.872048179
17 xnor2_1_Y_024:17 0.872048179
18 xnor2_1_Y_024:18 0.872048179
19 xnor2_1_Y_024:19 0.872048179
20 xnor2_1_Y_024:20 0.872048179
21 xnor2_1_Y_024:21 0.872048179
22 xnor2_1_Y_024:22 0.872048179
23 xnor2_1_Y_024:23 0.872048179
24 xnor2_1_Y_024:24 0.872048179
25 xnor2_1_Y_024:25 0.872048179
26 xnor2_1_Y_024:26 0.872048179
27 xnor2_1_Y_024:27 0.872048179
28 xnor2_1_Y_024:28 0.872048179
29 xnor2_1_Y_024:29 0.872048179
30 xnor2_1_Y_024:30 0.872048179
31 xnor2_1_Y_024:31 0.872048179
32 xnor2_1_Y_024:32 0.872048179
33 xnor2_1_Y_024:33 0.872048179
34 xnor2_1_Y_024:34 0.872048179
35 xnor2_1_Y_024:35 0.872048179
36 xnor2_1_Y_024:36 0.872048179
37 xnor2_1_Y_024:37 0.872048179
38 xnor2_1_Y_024:38 0.872048179
39 xnor2_1_Y_024:39 0.850246974
40 xnor2_1_Y_024:40 0.82844577
41 xnor2_1_Y_024:41 0.82844577
42 xnor2_1_Y_024:42 0.82844577
43 xnor2_1_Y_024:43 0.82844577
44 xnor2_1_Y_024:44 0.82844577
45 xnor2_1_Y_024:45 0.82844577
46 xnor2_1_Y_024:46 0.82844577
47 xnor2_1_Y_024:47 0.82844577
48 xnor2_1_Y_024:48 0.82844577
49 xnor2_1_Y_024:49 0.414222885
*RES
1 u0:Y xnor2_1_Y_024:1 0
2 xnor2_1_Y_024:1 xnor2_1_Y_024:2 748.845902
3 xnor2_1_Y_024:2 xnor2_1_Y_024:3 748.845902
4 xnor2_1_Y_024:3 xnor2_1_Y_024:4 748.845902
5 xnor2_1_Y_024:4 xnor2_1_Y_024:5 748.845902
6 xnor2_1_Y_024:5 xnor2_1_Y_024:6 748.845902
7 xnor2_1_Y_024:6 xnor2_1_Y_024:7 748.845902
8 xnor2_1_Y_024:7 xnor2_1_Y_024:8 748.845902
9 xnor2_1_Y_024:8 xnor2_1_Y_024:9 748.845902
10 xnor2_1_Y_024:9 xnor2_1_Y_024:10 748.845902
11 xnor2_1_Y_024:10 xnor2_1_Y_024:11 748.845902
12 xnor2_1_Y_024:11 xnor2_1_Y_024:12 748.845902
13 xnor2_1_Y_024:12 xnor2_1_Y_024:13 748.845902
14 xnor2_1_Y_024:13 xnor2_1_Y_024:14 748.845902
15 xnor2_1_Y_024:14 xnor2_1_Y_024:15 748.845902
16 xnor2_1_Y_024:15 xnor2_1_Y_024:16 748.845902
17 xnor2_1_Y_024:16 xnor2_1_Y_024:17 748.845902
18 xnor2_1_Y_024:17 xnor2_1_Y_024:18 748.845902
19 xnor2_1_Y_024:18 xnor2_1_Y_024:19 748.845902
20 xnor2_1_Y_024:19 xnor2_1_Y_024:20 748.845902
21 xnor2_1_Y_024:20 xnor2_1_Y_024:21 748.845902
22 xnor2_1_Y_024:21 xnor2_1_Y_024:22 748.845902
23 xnor2_1_Y_024:22 xnor2_1_Y_024:23 748.845902
24 xnor2_1_Y_024:23 xnor2_1_Y_024:24 748.845902
25 xnor2_1_Y_024:24 xnor2_1_Y_024:25 748.845902
26 xnor2_1_Y_024:25 xnor2_1_Y_024:26 748.845902
27 xnor2_1_Y_024:26 xnor2_1_Y_024:27 748.845902
28 xnor2_1_Y_024:27 xnor2_1_Y_024:28 748.845902
29 xnor2_1_Y_024:28 xnor2_1_Y_024:29 748.845902
30 xnor2_1_Y_024:29 xnor2_1_Y_024:30 748.845902
31 xnor2_1_Y_024:30 xnor2_1_Y_024:31 748.845902
32 xnor2_1_Y_024:31 xnor2_1_Y_024:32 748.845902
33 xnor2_1_Y_024:32 xnor2_1_Y_024:33 748.845902
34 xnor2_1_Y_024:33 xnor2_1_Y_024:34 748.845902
35 xnor2_1_Y_024:34 xnor2_1_Y_024:35 748.845902
36 xnor2_1_Y_024:35 xnor2_1_Y_024:36 748.845902
37 xnor2_1_Y_024:36 xnor2_1_Y_024:37 748.845902
38 xnor2_1_Y_024:37 xnor2_1_Y_024:38 748.845902
39 xnor2_1_Y_024:38 xnor2_1_Y_024:39 748.845902
40 xnor2_1_Y_024:39 xnor2_1_Y_024:40 711.403606
41 xnor2_1_Y_024:40 xnor2_1_Y_024:41 711.403606
42 xnor2_1_Y_024:41 xnor2_1_Y_024:42 711.403606
43 xnor2_1_Y_024:42 xnor2_1_Y_024:43 711.403606
44 xnor2_1_Y_024:43 xnor2_1_Y_024:44 711.403606
45 xnor2_1_Y_024:44 xnor2_1_Y_024:45 711.403606
46 xnor2_1_Y_024:45 xnor2_1_Y_024:46 711.403606
47 xnor2_1_Y_024:46 xnor2_1_Y_024:47 711.403606
48 xnor2_1_Y_024:47 xnor2_1_Y_024:48 711.403606
49 xnor2_1_Y_024:48 xnor2_1_Y_024:49 711.403606
50 xnor2_1_Y_024:49 u1:A 0
*END
