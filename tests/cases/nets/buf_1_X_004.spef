// Written by abceff nets -seed 1
// Case net buf_1_X_004: buf_1 X driving a htree of fanout 2 in met2
*SPEF "IEEE 1481-1998"
*DESIGN "buf_1_X_004"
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

*D_NET buf_1_X_004 34.8546259
*CONN
*I u0:X O *D sky130_fd_sc_hd__buf_1
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 buf_1_X_004:1 0.378854629
2 buf_1_X_004:2 0.757709258
3 buf_1_X_004:3 0.757709258
4 buf_1_X_004:4 0.757709258
5 buf_1_X_004:5 0.757709258
6 buf_1_X_004:6 0.757709258
7 buf_1_X_004:7 0.757709258
8 buf_1_X_004:8 0.757709258
9 buf_1_X_004:9 0.757709258
10 buf_1_X_004:10 0.757709258
11 buf_1_X_004:11 0.757709258
12 buf_1_X_004:12 0.757709258
13 buf_1_X_004:13 0.757709258
14 buf_1_X_004:14 0.757709258
15 buf_1_X_004:15 0.757709258
16 buf_1_X_004:16 0.757709258
17 buf_1_X_004:17 0.757709258
18 buf_1_X_004:18 0.757709258
19 buf_1_X_004:19 0.757709258
20 buf_1_X_004:20 0.757709258
21 buf_1_X_004:21 0.757709258
22 buf_1_X_004:22 0.757709258
23 buf_1_X_004:23 0.757709258
24 buf_1_X_004:24 1.10499267
25 buf_1_X_004:25 0.726138039
26 buf_1_X_004:26 0.726138039
27 buf_1_X_004:27 0.726138039
28 buf_1_X_004:28 0.726138039
29 buf_1_X_004:29 0.726138039
30 buf_1_X_004:30 0.726138039
31 buf_1_X_004:31 0.726138039
32 buf_1_X_004:32 0.726138039
33 buf_1_X_004:33 0.726138039
34 buf_1_X_004:34 0.726138039
35 buf_1_X_004:35 0.726138039
36 buf_1_X_004:36 0.36306902
37 buf_1_X_004:37 0.726138039
38 buf_1_X_004:38 0.726138039
39 buf_1_X_004:39 0.726138039
40 buf_1_X_004:40 0.726138039
41 buf_1_X_004:41 0.726138039
42 buf_1_X_004:42 0.726138039
43 buf_1_X_004:43 0.726138039
44 buf_1_X_004:44 0.726138039
45 buf_1_X_004:45 0.726138039
46 buf_1_X_004:46 0.726138039
47 buf_1_X_004:47 0.726138039
48 buf_1_X_004:48 0.36306902
*RES
1 u0:X buf_1_X_004:1 0
2 buf_1_X_004:1 buf_1_X_004:2 8.68566955
3 buf_1_X_004:2 buf_1_X_004:3 8.68566955
4 buf_1_X_004:3 buf_1_X_004:4 8.68566955
5 buf_1_X_004:4 buf_1_X_004:5 8.68566955
6 buf_1_X_004:5 buf_1_X_004:6 8.68566955
7 buf_1_X_004:6 buf_1_X_004:7 8.68566955
8 buf_1_X_004:7 buf_1_X_004:8 8.68566955
9 buf_1_X_004:8 buf_1_X_004:9 8.68566955
10 buf_1_X_004:9 buf_1_X_004:10 8.68566955
11 buf_1_X_004:10 buf_1_X_004:11 8.68566955
12 buf_1_X_004:11 buf_1_X_004:12 8.68566955
13 buf_1_X_004:12 buf_1_X_004:13 8.68566955
14 buf_1_X_004:13 buf_1_X_004:14 8.68566955
15 buf_1_X_004:14 buf_1_X_004:15 8.68566955
16 buf_1_X_004:15 buf_1_X_004:16 8.68566955
17 buf_1_X_004:16 buf_1_X_004:17 8.68566955
18 buf_1_X_004:17 buf_1_X_004:18 8.68566955
19 buf_1_X_004:18 buf_1_X_004:19 8.68566955
20 buf_1_X_004:19 buf_1_X_004:20 8.68566955
21 buf_1_X_004:20 buf_1_X_004:21 8.68566955
22 buf_1_X_004:21 buf_1_X_004:22 8.68566955
23 buf_1_X_004:22 buf_1_X_004:23 8.68566955
24 buf_1_X_004:23 buf_1_X_004:24 8.68566955
25 buf_1_X_004:24 buf_1_X_004:25 8.32376665
26 buf_1_X_004:25 buf_1_X_004:26 8.32376665
27 buf_1_X_004:26 buf_1_X_004:27 8.32376665
28 buf_1_X_004:27 buf_1_X_004:28 8.32376665
29 buf_1_X_004:28 buf_1_X_004:29 8.32376665
30 buf_1_X_004:29 buf_1_X_004:30 8.32376665
31 buf_1_X_004:30 buf_1_X_004:31 8.32376665
32 buf_1_X_004:31 buf_1_X_004:32 8.32376665
33 buf_1_X_004:32 buf_1_X_004:33 8.32376665
34 buf_1_X_004:33 buf_1_X_004:34 8.32376665
35 buf_1_X_004:34 buf_1_X_004:35 8.32376665
36 buf_1_X_004:35 buf_1_X_004:36 8.32376665
37 buf_1_X_004:36 u1:A 0
38 buf_1_X_004:24 buf_1_X_004:37 8.32376665
39 buf_1_X_004:37 buf_1_X_004:38 8.32376665
40 buf_1_X_004:38 buf_1_X_004:39 8.32376665
41 buf_1_X_004:39 buf_1_X_004:40 8.32376665
42 buf_1_X_004:40 buf_1_X_004:41 8.32376665
43 buf_1_X_004:41 buf_1_X_004:42 8.32376665
44 buf_1_X_004:42 buf_1_X_004:43 8.32376665
45 buf_1_X_004:43 buf_1_X_004:44 8.32376665
46 buf_1_X_004:44 buf_1_X_004:45 8.32376665
47 buf_1_X_004:45 buf_1_X_004:46 8.32376665
48 buf_1_X_004:46 buf_1_X_004:47 8.32376665
49 buf_1_X_004:47 buf_1_X_004:48 8.32376665
50 buf_1_X_004:48 u2:A 0
*END
