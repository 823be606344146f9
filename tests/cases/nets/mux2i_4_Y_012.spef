// Written by abceff nets -seed 1
// Case net mux2i_4_Y_012: mux2i_4 Y driving a chain of fanout 2 in li1
*SPEF "IEEE 1481-1998"
*DESIGN "mux2i_4_Y_012"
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

*D_NET mux2i_4_Y_012 9.76649251
*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_4
*I u1:B I *D sky130_fd_sc_hd__nand2_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 mux2i_4_Y_012:1 0.406937188
2 mux2i_4_Y_012:2 0.813874376
3 mux2i_4_Y_012:3 0.813874376
4 mux2i_4_Y_012:4 0.813874376
5 mux2i_4_Y_012:5 0.813874376
6 mux2i_4_Y_012:6 0.813874376
7 mux2i_4_Y_012:7 0.813874376
8 mux2i_4_Y_012:8 0.813874376
9 mux2i_4_Y_012:9 0.813874376
10 mux2i_4_Y_012:10 0.813874376
11 mux2i_4_Y_012:11 0.813874376
12 mux2i_4_Y_012:12 0.813874376
13 mux2i_4_Y_012:13 0.406937188
*RES
1 u0:Y mux2i_4_Y_012:1 0
2 mux2i_4_Y_012:1 mux2i_4_Y_012:2 698.890848
3 mux2i_4_Y_012:2 mux2i_4_Y_012:3 698.890848
4 mux2i_4_Y_012:3 mux2i_4_Y_012:4 698.890848
5 mux2i_4_Y_012:4 mux2i_4_Y_012:5 698.890848
6 mux2i_4_Y_012:5 mux2i_4_Y_012:6 698.890848
7 mux2i_4_Y_012:6 mux2i_4_Y_012:7 698.890848
8 mux2i_4_Y_012:7 u1:B 0
9 mux2i_4_Y_012:7 mux2i_4_Y_012:8 698.890848
10 mux2i_4_Y_012:8 mux2i_4_Y_012:9 698.890848
11 mux2i_4_Y_012:9 mux2i_4_Y_012:10 698.890848
12 mux2i_4_Y_012:10 mux2i_4_Y_012:11 698.890848
13 mux2i_4_Y_012:11 mux2i_4_Y_012:12 698.890848
14 mux2i_4_Y_012:12 mux2i_4_Y_012:13 698.890848
15 mux2i_4_Y_012:13 u2:A 0
*END
