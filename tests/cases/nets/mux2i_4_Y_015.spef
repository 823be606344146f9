// Written by abceff nets -seed 1
// Case net mux2i_4_Y_015: mux2i_4 Y driving a comb of fanout 1 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_015"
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

*D_NET mux2i_4_Y_015 40.0452714
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_015:1 0.432921853
2 mux2i_4_Y_015:2 0.865843706
3 mux2i_4_Y_015:3 0.865843706
4 mux2i_4_Y_015:4 0.865843706
5 mux2i_4_Y_015:5 0.865843706
6 mux2i_4_Y_015:6 0.865843706
7 mux2i_4_Y_015:7 0.865843706
8 mux2i_4_Y_015:8 0.865843706
9 mux2i_4_Y_015:9 0.865843706
10 mux2i_4_Y_015:10 0.865843706
11 mux2i_4_Y_015:11 0.865843706
12 mux2i_4_Y_015:12 0.865843706
13 mux2i_4_Y_015:13 0.865843706
14 mux2i_4_Y_015:14 0.865843706
15 mux2i_4_Y_015:15 0.865843706
16 mux2i_4_Y_015:16 0.865843706
17 mux2i_4_Y_015:17 0.865843706
18 mux2i_4_Y_015:18 0.865843706
19 mux2i_4_Y_015:19 0.865843706
20 mux2i_4_Y_015:20 0.865843706
21 mux2i_4_Y_015:21 0.865843706
22 mux2i_4_Y_015:22 0.865843706
23 mux2i_4_Y_015:23 0.865843706
24 mux2i_4_Y_015:24 0.865843706
25 mux2i_4_Y_015:25 0.865843706
26 mux2i_4_Y_015:26 0.865843706
27 mux2i_4_Y_015:27 0.865843706
28 mux2i_4_Y_015:28 0.865843706
29 mux2i_4_Y_015:29 0.865843706
30 mux2i_4_Y_015:30 0.865843706
31 mux2i_4_Y_015:31 0.865843706
32 mux2i_4_Y_015:32 0.865843706
33 mux2i_4_Y_015:33 0.865843706
34 mux2i_4_Y_015:34 0.865843706
35 mux2i_4_Y_015:35 0.865843706
36 mux2i_4_Y_015:36 0.865843706
37 mux2i_4_Y_015:37 0.865843706
38 mux2i_4_Y_015:38 0.833374567
39 mux2i_4_Y_015:39 0.800905428
40 mux2i_4_Y_015:40 0.800905428
41 mux2i_4_Y_015:41 0.800905428
42 mux2i_4_Y_015:42 0.800905428
43 mux2i_4_Y_015:43 0.800905428
44 mux2i_4_Y_015:44 0.800905428
45 mux2i_4_Y_015:45 0.800905428
46 mux2i_4_Y_015:46 0.800905428
47 mux2i_4_Y_015:47 0.800905428
48 mux2i_4_Y_015:48 0.400452714
*RES
1 u0:Y mux2i_4_Y_015:1 0
2 mux2i_4_Y_015:1 mux2i_4_Y_015:2 743.517992
3 mux2i_4_Y_015:2 mux2i_4_Y_015:3 743.517992
4 mux2i_4_Y_015:3 mux2i_4_Y_015:4 743.517992
5 mux2i_4_Y_015:4 mux2i_4_Y_015:5 743.517992
6 mux2i_4_Y_015:5 mux2i_4_Y_015:6 743.517992
7 mux2i_4_Y_015:6 mux2i_4_Y_015:7 743.517992
8 mux2i_4_Y_015:7 mux2i_4_Y_015:8 743.517992
9 mux2i_4_Y_015:8 mux2i_4_Y_015:9 743.517992
10 mux2i_4_Y_015:9 mux2i_4_Y_015:10 743.517992
11 mux2i_4_Y_015:10 mux2i_4_Y_015:11 743.517992
12 mux2i_4_Y_015:11 mux2i_4_Y_015:12 743.517992
13 mux2i_4_Y_015:12 mux2i_4_Y_015:13 743.517992
14 mux2i_4_Y_015:13 mux2i_4_Y_015:14 743.517992
15 mux2i_4_Y_015:14 mux2i_4_Y_015:15 743.517992
16 mux2i_4_Y_015:15 mux2i_4_Y_015:16 743.517992
17 mux2i_4_Y_015:16 mux2i_4_Y_015:17 743.517992
18 mux2i_4_Y_015:17 mux2i_4_Y_015:18 743.517992
19 mux2i_4_Y_015:18 mux2i_4_Y_015:19 743.517992
20 mux2i_4_Y_015:19 mux2i_4_Y_015:20 743.517992
21 mux2i_4_Y_015:20 mux2i_4_Y_015:21 743.517992
22 mux2i_4_Y_015:21 mux2i_4_Y_015:22 743.517992
23 mux2i_4_Y_015:22 mux2i_4_Y_015:23 743.517992
24 mux2i_4_Y_015:23 mux2i_4_Y_015:24 743.517992
25 mux2i_4_Y_015:24 mux2i_4_Y_015:25 743.517992
26 mux2i_4_Y_015:25 mux2i_4_Y_015:26 743.517992
27 mux2i_4_Y_015:26 mux2i_4_Y_015:27 743.517992
28 mux2i_4_Y_015:27 mux2i_4_Y_015:28 743.517992
29 mux2i_4_Y_015:28 mux2i_4_Y_015:29 743.517992
30 mux2i_4_Y_015:29 mux2i_4_Y_015:30 743.517992
31 mux2i_4_Y_015:30 mux2i_4_Y_015:31 743.517992
32 mux2i_4_Y_015:31 mux2i_4_Y_015:32 743.517992
33 mux2i_4_Y_015:32 mux2i_4_Y_015:33 743.517992
34 mux2i_4_Y_015:33 mux2i_4_Y_015:34 743.517992
35 mux2i_4_Y_015:34 mux2i_4_Y_015:35 743.517992
36 mux2i_4_Y_015:35 mux2i_4_Y_015:36 743.517992
37 mux2i_4_Y_015:36 mux2i_4_Y_015:37 743.517992
38 mux2i_4_Y_015:37 mux2i_4_Y_015:38 743.517992
39 mux2i_4_Y_015:38 mux2i_4_Y_015:39 687.754143
40 mux2i_4_Y_015:39 mux2i_4_Y_015:40 687.754143
41 mux2i_4_Y_015:40 mux2i_4_Y_015:41 687.754143
42 mux2i_4_Y_015:41 mux2i_4_Y_015:42 687.754143
43 mux2i_4_Y_015:42 mux2i_4_Y_015:43 687.754143
44 mux2i_4_Y_015:43 mux2i_4_Y_015:44 687.754143
45 mux2i_4_Y_015:44 mux2i_4_Y_015:45 687.754143
46 mux2i_4_Y_015:45 mux2i_4_Y_015:46 687.754143
47 mux2i_4_Y_015:46 mux2i_4_Y_015:47 687.754143
48 mux2i_4_Y_015:47 mux2i_4_Y_015:48 687.754143
49 mux2i_4_Y_015:48 u1:A 0
*END
