// Written by abceff nets -seed 1
// Case net a221oi_2_Y_037: a221oi_2 Y driving a htree of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "a221oi_2_Y_037"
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

*D_NET a221oi_2_Y_037 38.7585376
*CONN
*I u0:Y O *D sky130_fd_sc_hd__a221oi_2
*I u1:A I *D sky130_fd_sc_hd__xnor2_1
*I u2:B I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 a221oi_2_Y_037:1 0.421288452
2 a221oi_2_Y_037:2 0.842576904
3 a221oi_2_Y_037:3 0.842576904
4 a221oi_2_Y_037:4 0.842576904
5 a221oi_2_Y_037:5 0.842576904
6 a221oi_2_Y_037:6 0.842576904
7 a221oi_2_Y_037:7 0.842576904
8 a221oi_2_Y_037:8 0.842576904
9 a221oi_2_Y_037:9 0.842576904
10 a221oi_2_Y_037:10 0.842576904
11 a221oi_2_Y_037:11 0.842576904
12 a221oi_2_Y_037:12 0.842576904
13 a221oi_2_Y_037:13 0.842576904
14 a221oi_2_Y_037:14 0.842576904
15 a221oi_2_Y_037:15 0.842576904
16 a221oi_2_Y_037:16 0.842576904
17 a221oi_2_Y_037:17 0.842576904
18 a221oi_2_Y_037:18 0.842576904
19 a221oi_2_Y_037:19 0.842576904
20 a221oi_2_Y_037:20 0.842576904
21 a221oi_2_Y_037:21 0.842576904
22 a221oi_2_Y_037:22 0.842576904
23 a221oi_2_Y_037:23 0.842576904
24 a221oi_2_Y_037:24 1.22875799
25 a221oi_2_Y_037:25 0.807469533
26 a221oi_2_Y_037:26 0.807469533
27 a221oi_2_Y_037:27 0.807469533
28 a221oi_2_Y_037:28 0.807469533
29 a221oi_2_Y_037:29 0.807469533
30 a221oi_2_Y_037:30 0.807469533
31 a221oi_2_Y_037:31 0.807469533
32 a221oi_2_Y_037:32 0.807469533
33 a221oi_2_Y_037:33 0.807469533
34 a221oi_2_Y_037:34 0.807469533
35 a221oi_2_Y_037:35 0.807469533
36 a221oi_2_Y_037:36 0.403734767
37 a221oi_2_Y_037:37 0.807469533
38 a221oi_2_Y_037:38 0.807469533
39 a221oi_2_Y_037:39 0.807469533
40 a221oi_2_Y_037:40 0.807469533
41 a221oi_2_Y_037:41 0.807469533
42 a221oi_2_Y_037:42 0.807469533
43 a221oi_2_Y_037:43 0.807469533
44 a221oi_2_Y_037:44 0.807469533
45 a221oi_2_Y_037:45 0.807469533
46 a221oi_2_Y_037:46 0.807469533
47 a221oi_2_Y_037:47 0.807469533
48 a221oi_2_Y_037:48 0.403734767
*RES
1 u0:Y a221oi_2_Y_037:1 0
2 a221oi_2_Y_037:1 a221oi_2_Y_037:2 723.538305
3 a221oi_2_Y_037:2 a221oi_2_Y_037:3 723.538305
4 a221oi_2_Y_037:3 a221oi_2_Y_037:4 723.538305
5 a221oi_2_Y_037:4 a221oi_2_Y_037:5 723.538305
6 a221oi_2_Y_037:5 a221oi_2_Y_037:6 723.538305
7 a221oi_2_Y_037:6 a221oi_2_Y_037:7 723.538305
8 a221oi_2_Y_037:7 a221oi_2_Y_037:8 723.538305
9 a221oi_2_Y_037:8 a221oi_2_Y_037:9 723.538305
10 a221oi_2_Y_037:9 a221oi_2_Y_037:10 723.538305
11 a221oi_2_Y_037:10 a221oi_2_Y_037:11 723.538305
12 a221oi_2_Y_037:11 a221oi_2_Y_037:12 723.538305
13 a221oi_2_Y_037:12 a221oi_2_Y_037:13 723.538305
14 a221oi_2_Y_037:13 a221oi_2_Y_037:14 723.538305
15 a221oi_2_Y_037:14 a221oi_2_Y_037:15 723.538305
16 a221oi_2_Y_037:15 a221oi_2_Y_037:16 723.538305
17 a221oi_2_Y_037:16 a221oi_2_Y_037:17 723.538305
18 a221oi_2_Y_037:17 a221oi_2_Y_037:18 723.538305
19 a221oi_2_Y_037:18 a221oi_2_Y_037:19 723.538305
20 a221oi_2_Y_037:19 a221oi_2_Y_037:20 723.538305
21 a221oi_2_Y_037:20 a221oi_2_Y_037:21 723.538305
22 a221oi_2_Y_037:21 a221oi_2_Y_037:22 723.538305
23 a221oi_2_Y_037:22 a221oi_2_Y_037:23 723.538305
24 a221oi_2_Y_037:23 a221oi_2_Y_037:24 723.538305
25 a221oi_2_Y_037:24 a221oi_2_Y_037:25 693.390876
26 a221oi_2_Y_037:25 a221oi_2_Y_037:26 693.390876
27 a221oi_2_Y_037:26 a221oi_2_Y_037:27 693.390876
28 a221oi_2_Y_037:27 a221oi_2_Y_037:28 693.390876
29 a221oi_2_Y_037:28 a221oi_2_Y_037:29 693.390876
30 a221oi_2_Y_037:29 a221oi_2_Y_037:30 693.390876
31 a221oi_2_Y_037:30 a221oi_2_Y_037:31 693.390876
32 a221oi_2_Y_037:31 a221oi_2_Y_037:32 693.390876
33 a221oi_2_Y_037:32 a221oi_2_Y_037:33 693.390876
34 a221oi_2_Y_037:33 a221oi_2_Y_037:34 693.390876
35 a221oi_2_Y_037:34 a221oi_2_Y_037:35 693.390876
36 a221oi_2_Y_037:35 a221oi_2_Y_037:36 693.390876
37 a221oi_2_Y_037:36 u1:A 0
38 a221oi_2_Y_037:24 a221oi_2_Y_037:37 693.390876
39 a221oi_2_Y_037:37 a221oi_2_Y_037:38 693.390876
40 a221oi_2_Y_037:38 a221oi_2_Y_037:39 693.390876
41 a221oi_2_Y_037:39 a221oi_2_Y_037:40 693.390876
42 a221oi_2_Y_037:40 a221oi_2_Y_037:41 693.390876
43 a221oi_2_Y_037:41 a221oi_2_Y_037:42 693.390876
44 a221oi_2_Y_037:42 a221oi_2_Y_037:43 693.390876
45 a221oi_2_Y_037:43 a221oi_2_Y_037:44 693.390876
46 a221oi_2_Y_037:44 a221oi_2_Y_037:45 693.390876
47 a221oi_2_Y_037:45 a221oi_2_Y_037:46 693.390876
48 a221oi_2_Y_037:46 a221oi_2_Y_037:47 693.390876
49 a221oi_2_Y_037:47 a221oi_2_Y_037:48 693.390876
50 a221oi_2_Y_037:48 u2:B 0
*END
