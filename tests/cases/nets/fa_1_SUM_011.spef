// Written by abceff nets -seed 1
// Case net fa_1_SUM_011: fa_1 SUM driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "fa_1_SUM_011"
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

*D_NET fa_1_SUM_011 19.0286004
*CONN
*I u0:SUM O *D sky130_fd_sc_hd__fa_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__xnor2_1
*CAP
1 fa_1_SUM_011:1 0.432468191
2 fa_1_SUM_011:2 0.864936381
3 fa_1_SUM_011:3 0.864936381
4 fa_1_SUM_011:4 0.864936381
5 fa_1_SUM_011:5 0.864936381
6 fa_1_SUM_011:6 0.864936381
7 fa_1_SUM_011:7 0.864936381
8 fa_1_SUM_011:8 0.864936381
9 fa_1_SUM_011:9 0.864936381
10 fa_1_SUM_011:10 0.864936381
11 fa_1_SUM_011:11 0.864936381
12 fa_1_SUM_011:12 0.864936381
13 fa_1_SUM_011:13 0.864936381
14 fa_1_SUM_011:14 0.864936381
15 fa_1_SUM_011:15 0.864936381
16 fa_1_SUM_011:16 0.864936381
17 fa_1_SUM_011:17 0.864936381
18 fa_1_SUM_011:18 0.864936381
19 fa_1_SUM_011:19 0.864936381
20 fa_1_SUM_011:20 0.864936381
21 fa_1_SUM_011:21 0.864936381
22 fa_1_SUM_011:22 0.864936381
23 fa_1_SUM_011:23 0.432468191
*RES
1 u0:SUM fa_1_SUM_011:1 0
2 fa_1_SUM_011:1 fa_1_SUM_011:2 742.738853
3 fa_1_SUM_011:2 fa_1_SUM_011:3 742.738853
4 fa_1_SUM_011:3 fa_1_SUM_011:4 742.738853
5 fa_1_SUM_011:4 fa_1_SUM_011:5 742.738853
6 fa_1_SUM_011:5 fa_1_SUM_011:6 742.738853
7 fa_1_SUM_011:6 fa_1_SUM_011:7 742.738853
8 fa_1_SUM_011:7 fa_1_SUM_011:8 742.738853
9 fa_1_SUM_011:8 fa_1_SUM_011:9 742.738853
10 fa_1_SUM_011:9 fa_1_SUM_011:10 742.738853
11 fa_1_SUM_011:10 fa_1_SUM_011:11 742.738853
12 fa_1_SUM_011:11 fa_1_SUM_011:12 742.738853
13 fa_1_SUM_011:12 u1:C 0
14 fa_1_SUM_011:12 fa_1_SUM_011:13 742.738853
15 fa_1_SUM_011:13 fa_1_SUM_011:14 742.738853
16 fa_1_SUM_011:14 fa_1_SUM_011:15 742.738853
17 fa_1_SUM_011:15 fa_1_SUM_011:16 742.738853
18 fa_1_SUM_011:16 fa_1_SUM_011:17 742.738853
19 fa_1_SUM_011:17 fa_1_SUM_011:18 742.738853
20 fa_1_SUM_011:18 fa_1_SUM_011:19 742.738853
21 fa_1_SUM_011:19 fa_1_SUM_011:20 742.738853
22 fa_1_SUM_011:20 fa_1_SUM_011:21 742.738853
23 fa_1_SUM_011:21 fa_1_SUM_011:22 742.738853
24 fa_1_SUM_011:22 fa_1_SUM_011:23 742.738853
25 fa_1_SUM_011:23 u2:A 0
*END
